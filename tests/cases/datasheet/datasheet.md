# Test sheet

## Characteristics

<!-- characteristics begin -->
old table
<!-- characteristics end -->

## Area

<!-- figures begin -->
<!-- figures end -->

## Dark level

<!-- dark begin -->
<!-- dark end -->

Closing line.

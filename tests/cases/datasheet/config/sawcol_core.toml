include = "signoff/sawcol_core.limits.toml"

* Floating nodes of the Y state

* OTA inputs. Their sources servo the output difference onto the transient
* value, for the same reason as cmc. The op check compares inp and inn.
lh_inp xcolumn.xcore.inp hs_inp {hold_l}
bh_inp hs_inp 0 v = {hold_inp} - {hold_gain_dm} * ((v(outp) - v(outn)) - {(hold_outp - hold_outn)}) / 2
lh_inn xcolumn.xcore.inn hs_inn {hold_l}
bh_inn hs_inn 0 v = {hold_inn} + {hold_gain_dm} * ((v(outp) - v(outn)) - {(hold_outp - hold_outn)}) / 2

* Shorted left plates
lh_ls xcolumn.xcore.xsc.ls hs_ls {hold_l}
vh_ls hs_ls 0 {hold_ls}

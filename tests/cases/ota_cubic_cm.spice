* ota_do stand-in with a cubic transfer, gm v + a3 v^3, whose cubic term moves with the input common mode
* .param gm, a3 and kcm (A/V^3 per volt about 1.5 V) come from the test; a3 > 0 expands the fundamental

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
Bcube cube 0 V = {a3} + {kcm} * ((v(INP) + v(INN)) / 2 - 1.5)
Bin in 0 V = v(INP) - v(INN)
Bout 0 OUT I = {gm} * v(in) + v(cube) * v(in) * v(in) * v(in)
Rout OUT 0 1G
Grp 0 OUTRP INP INN {0.5*gm}
Grn 0 OUTRN INP INN {-0.5*gm}
.ends ota_do

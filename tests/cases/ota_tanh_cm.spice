* ota_do stand-in with a tanh transfer whose current limit moves with the input common mode
* .param gm, imax and kcm (per volt about 1.5 V) come from the test

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
Blimit lim 0 V = {imax} * (1 + {kcm} * ((v(INP) + v(INN)) / 2 - 1.5))
Bout 0 OUT I = v(lim) * tanh({gm} * (v(INP) - v(INN)) / v(lim))
Rout OUT 0 1G
Grp 0 OUTRP INP INN {0.5*gm}
Grn 0 OUTRN INP INN {-0.5*gm}
.ends ota_do

* ota_do stand-in with a tanh transfer, set by .param gm, imax and vos from the test

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
* main output saturates at imax either way, centred on vos
Bout 0 OUT I = {imax} * tanh({gm} * (v(INP) - v(INN) - {vos}) / {imax})
Rout OUT 0 1G

* replica outputs
Grp 0 OUTRP INP INN {0.5*gm}
Grn 0 OUTRN INP INN {-0.5*gm}
.ends ota_do

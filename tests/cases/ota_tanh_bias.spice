* ota_do stand-in with a tanh transfer whose current limit is twice the current per side
* .param gm comes from the test

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

* The current per side is 2.4 Itune, as in ota_do, with Itune read as the
* tail gate's voltage across the bias cell's 100 kOhm.
.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
Bside side 0 V = 2.4 * v(NB) / 100k
Bout 0 OUT I = 2 * v(side) * tanh({gm} * (v(INP) - v(INN)) / (2 * v(side)))
Rout OUT 0 1G
Grp 0 OUTRP INP INN {0.5*gm}
Grn 0 OUTRN INP INN {-0.5*gm}
.ends ota_do

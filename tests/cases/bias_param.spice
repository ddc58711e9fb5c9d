* bias_tune and ota_do stand-ins for the bias bench, set by .param supply,
* sidep, siden and replica from the test

* The bias cell draws supply times Itune from VDD.
.subckt bias_tune ITUNE VCP VCN VDD VSS
Vsense ITUNE tune 0
Rtune tune VSS 100k
Fsupply VDD VSS Vsense {supply}
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

* Each replica output sources replica times its side's current, sidep or
* siden times Itune, with Itune read as the tail gate's voltage across the
* bias cell's 100 kOhm. The 100 kOhm from VDD is a supply current of the
* OTA's own, which the bias cell's figures must leave out.
.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
Grp 0 OUTRP NB VSS {replica*sidep/100k}
Grn 0 OUTRN NB VSS {replica*siden/100k}
Rsupply VDD VSS 100k
.ends ota_do

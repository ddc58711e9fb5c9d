* bias_tune stand-in without an ota_do beside it
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

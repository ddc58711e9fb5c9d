* ota_do stand-in with no compression at all, so the linear range cannot be read

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
Gout 0 OUT INP INN 138u
Rout OUT 0 1G
Grp 0 OUTRP INP INN 69u
Grn 0 OUTRN INP INN -69u
.ends ota_do

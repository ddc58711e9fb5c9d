* ota_do stand-in set by .param gm, go, fpole and ratio from the test

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
* differential input
Ediff vd 0 INP INN 1

* pole at fpole from 1 kOhm and its capacitor
Rpole vd vp 1k
Cpole vp 0 {1/(6.283185307179586*1k*fpole)}

* main output
Gout 0 OUT vp 0 {gm}
Rout OUT 0 {1/go}

* replica outputs
Grp 0 OUTRP vd 0 {ratio*gm/2}
Grn 0 OUTRN vd 0 {-ratio*gm/2}
.ends ota_do

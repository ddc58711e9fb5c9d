* ota_do stand-in with one pole at 90 MHz on the main output

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
* differential input
Ediff vd 0 INP INN 1

* pole, 1/(2 pi 1 kOhm 1.768388 pF) = 90.000 MHz
Rpole vd vp 1k
Cpole vp 0 1.768388p

* main output sources 138 uS times (INP - INN), go 27.6 nS
Gout 0 OUT vp 0 138u
Rout OUT 0 {1/27.6n}

* replica outputs, 1.0592 times each side of gm/2
Grp 0 OUTRP vd 0 73.0848u
Grn 0 OUTRN vd 0 -73.0848u
.ends ota_do

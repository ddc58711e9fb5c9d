* ota_do stand-in with one zero at 90 MHz on the main output

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
* differential input
Ediff vd 0 INP INN 1

* main output sources 138 uS times (INP - INN), go 27.6 nS
Gout 0 OUT vd 0 138u
Rout OUT 0 {1/27.6n}

* The feed-forward capacitor adds j 2 pi f C to gm, a zero at
* gm/(2 pi C) = 138 uS/(2 pi 0.2440376 pF) = 90.000 MHz. Its far end is the
* ideal source vd, so it adds no real part to the output conductance.
Cfeed vd OUT 0.2440376p

* replica outputs, 1.0592 times each side of gm/2
Grp 0 OUTRP vd 0 73.0848u
Grn 0 OUTRN vd 0 -73.0848u
.ends ota_do

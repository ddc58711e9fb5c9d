* ota_do stand-in set by .param gm, go, fpole and ratio from the test
.subckt ota_do INP INN OUT OUTRP OUTRN IBIAS VDD VSS
* bias input
Rbias IBIAS VSS 100k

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

* ota_do stand-in with no compression at all, so the linear range cannot be read
.subckt ota_do INP INN OUT OUTRP OUTRN IBIAS VDD VSS
Rbias IBIAS VSS 100k
Gout 0 OUT INP INN 138u
Rout OUT 0 1G
Grp 0 OUTRP INP INN 69u
Grn 0 OUTRN INP INN -69u
.ends ota_do

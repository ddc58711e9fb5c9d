* Behavioural stand-ins of the section's cells, each with its own fixed
* offsets: main output current at zero input, replica currents off their
* ideal ratio of a 12 uA side current, and OTA3's side A off its side B

* bias cell: Itune into 100 kOhm, cascode gates tied down
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
.ends bias_tune

* OTA1: gm 50 uS, 1/k1 = 1.0592
.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
Gout 0 OUT INP INN 50u
Iout 0 OUT DC 0.3u
Rout OUT 0 1T
Grp 0 OUTRP INP INN 26.1u
Irp 0 OUTRP DC 13.1104u
Rrp OUTRP 0 1T
Grn 0 OUTRN INP INN -26.9u
Irn 0 OUTRN DC 12.5104u
Rrn OUTRN 0 1T
.ends ota_do

* OTA2: gm 48 uS, 1/k2 = 0.34509
.subckt ota_do2 INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
Gout 0 OUT INP INN 48u
Iout 0 OUT DC -0.5u
Rout OUT 0 1T
Grp 0 OUTRP INP INN 8.4u
Irp 0 OUTRP DC 4.04108u
Rrp OUTRP 0 1T
Grn 0 OUTRN INP INN -8.1u
Irn 0 OUTRN DC 4.39108u
Rrn OUTRN 0 1T
.ends ota_do2

* OTA3: gm 12 uS, a 3 uA side current, and a unit mirror from INJ to OUT
* through a 10 kOhm diode
.subckt ota_sum INP INN OUT INJ NB VCP VCN VDD VSS
Gout 0 OUT INP INN 12u
Iside 0 OUT DC 3.15u
Iown 0 INJ DC 3u
Vdiode INJ diode DC 0
Rdiode diode 0 10k
Fmirror OUT 0 Vdiode 1
Rout OUT 0 1T
.ends ota_sum

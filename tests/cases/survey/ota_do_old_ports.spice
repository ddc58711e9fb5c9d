* ota_do with the ports it had before the bias cell, for tests/survey.test
.subckt ota_do INP INN OUT OUTRP OUTRN IBIAS VDD VSS
XMTAILC tc IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8.35 nf=2
.ends ota_do

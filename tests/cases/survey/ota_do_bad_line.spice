* ota_do with a device line that is not in the netlist writer's form, for tests/survey.test
.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
XMTAILC tc NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=8.35 nf=2
XMCOP OUT VCP sop sop sky130_fd_pr__pfet_g5v0d10v5 W=31.3 L=4 nf=4
.ends ota_do

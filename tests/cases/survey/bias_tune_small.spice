* bias_tune cut down to one mirror device and the two triode tops, for tests/survey.test
.subckt bias_tune ITUNE VCP VCN VDD VSS
XMNI1 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4.35 nf=1
XMPCT xcp VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.36 W=1 nf=1
XMNCT xcn VCN VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=7.68 W=1 nf=1
.ends bias_tune

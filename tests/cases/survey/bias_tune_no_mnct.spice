* bias_tune without its NMOS triode top MNCT, for tests/survey.test
.subckt bias_tune ITUNE VCP VCN VDD VSS
XMNI1 ITUNE ITUNE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 L=4 W=4.35 nf=1
XMPCT xcp VCP VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=3.36 W=1 nf=1
.ends bias_tune

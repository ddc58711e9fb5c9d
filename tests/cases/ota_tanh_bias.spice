* ota_do stand-in with a tanh transfer whose current limit is twice the bias current
* .param gm comes from the test
.subckt ota_do INP INN OUT OUTRP OUTRN IBIAS VDD VSS
Vsense IBIAS sense 0
Rbias sense VSS 10k
Bout 0 OUT I = 2 * i(Vsense) * tanh({gm} * (v(INP) - v(INN)) / (2 * i(Vsense)))
Rout OUT 0 1G
Grp 0 OUTRP INP INN {0.5*gm}
Grn 0 OUTRN INP INN {-0.5*gm}
.ends ota_do

* bias_tune and ota_do stand-ins for the start-up bench. Each of the four
* currents that the bench reads follows the supply through a lag of its own,
* with time constants tcell, tota, trp and trn (s) set by .param from the test.

* The bias cell draws 1 uA/V of its lagged supply.
.subckt bias_tune ITUNE VCP VCN VDD VSS
Rtune ITUNE VSS 100k
Rcp VCP VSS 1Meg
Rcn VCN VSS 1Meg
Elag in 0 VDD VSS 1
Rlag in lag {tcell/1n}
Clag lag 0 1n
Gsupply VDD VSS lag 0 1u
.ends bias_tune

* ota_do draws 2 uA/V of its lagged supply, and each replica output sources
* 1 uA/V of its own.
.subckt ota_do INP INN OUT OUTRP OUTRN NB VCP VCN VDD VSS
Elag in 0 VDD VSS 1
Rlag in lag {tota/1n}
Clag lag 0 1n
Gsupply VDD VSS lag 0 2u
Rlagp in lagp {trp/1n}
Clagp lagp 0 1n
Grp 0 OUTRP lagp 0 1u
Rlagn in lagn {trn/1n}
Clagn lagn 0 1n
Grn 0 OUTRN lagn 0 1u
.ends ota_do

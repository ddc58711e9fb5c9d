* ota_do output sense at DC, read as voltages across 1 kOhm loads
Vdd VDD 0 {vdd}
Vss VSS 0 0
Itune 0 ITUNE 5u
Vinp INP 0 1.5005
Vinn INN 0 1.4995
Rload OUT 0 1k
Rloadp OUTRP 0 1k
Rloadn OUTRN 0 1k
xbias ITUNE VCP VCN VDD VSS bias_tune
xdut INP INN OUT OUTRP OUTRN ITUNE VCP VCN VDD VSS ota_do

.control
set num_threads=1
op
let out_mv = v(out) * 1000
let outrp_mv = v(outrp) * 1000
let outrn_mv = v(outrn) * 1000
echo "out_mv = $&out_mv"
echo "outrp_mv = $&outrp_mv"
echo "outrn_mv = $&outrn_mv"
.endc
.end

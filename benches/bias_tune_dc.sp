* bias_tune supply current and ota_do current per side against Itune
* written by bin/elkbiquadsizer bench from sized/bias_tune.tcl and sized/ota_do.tcl
.param vcm=1.5 itune=5e-06 bias=1
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
Vss VSS 0 0
Itune 0 ITUNE {itune*bias}
Vinp INP 0 DC {vcm}
Vinn INN 0 DC {vcm}
Vout OUT 0 DC {vcm}
Vorp OUTRP 0 DC {vcm}
Vorn OUTRN 0 DC {vcm}
xbias ITUNE VCP VCN VDDB VSS bias_tune
xdut INP INN OUT OUTRP OUTRN ITUNE VCP VCN VDD VSS ota_do

.control
set num_threads=1
option numdgt=7
op
let itune_a = @itune[dc]
let cell_a = -i(vddb)
let side_a = (i(vorp) + i(vorn)) / 2 / (1.0592 * 0.9998)
let cell_ua = cell_a * 1e6
let cell_ratio = cell_a / itune_a
let side_ratio = side_a / itune_a
echo "cell_ua = $&cell_ua"
echo "cell_ratio = $&cell_ratio"
echo "side_ratio = $&side_ratio"
.endc
.end

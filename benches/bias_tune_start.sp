* bias_tune and ota_do start-up from a supply ramp with Itune applied
* written by bin/elkbiquadsizer bench from sized/bias_tune.tcl and sized/ota_do.tcl
.param vcm=1.5 itune=5e-06 bias=1
Vdd VDD 0 DC {vdd} PWL(0 0 10u {vdd})
Vddb VDDB 0 DC {vdd} PWL(0 0 10u {vdd})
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

* branch currents at DC
op
let cell_dc = -i(vddb)
let ota_dc = -i(vdd)
let outrp_dc = i(vorp)
let outrn_dc = i(vorn)
set cell_dc = $&cell_dc
set ota_dc = $&ota_dc
set outrp_dc = $&outrp_dc
set outrn_dc = $&outrn_dc

* the same 1 us after the end of the ramp
tran 20n 11u 0 20n
let last = length(time) - 1
let cell_end = -i(vddb)[last]
let ota_end = -i(vdd)[last]
let outrp_end = i(vorp)[last]
let outrn_end = i(vorn)[last]
let cell_err_pct = 100 * abs(cell_end / ($cell_dc) - 1)
let ota_err_pct = 100 * abs(ota_end / ($ota_dc) - 1)
let outrp_err_pct = 100 * abs(outrp_end / ($outrp_dc) - 1)
let outrn_err_pct = 100 * abs(outrn_end / ($outrn_dc) - 1)

* worst of the four
let settle_err_pct = cell_err_pct
if ota_err_pct > settle_err_pct
  let settle_err_pct = ota_err_pct
end
if outrp_err_pct > settle_err_pct
  let settle_err_pct = outrp_err_pct
end
if outrn_err_pct > settle_err_pct
  let settle_err_pct = outrn_err_pct
end

echo "cell_err_pct = $&cell_err_pct"
echo "ota_err_pct = $&ota_err_pct"
echo "outrp_err_pct = $&outrp_err_pct"
echo "outrn_err_pct = $&outrn_err_pct"
echo "settle_err_pct = $&settle_err_pct"
.endc
.end

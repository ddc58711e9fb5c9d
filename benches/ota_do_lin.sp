* ota_do linear range of the transconductance
* written by bin/elkbiquadsizer bench from sized/ota_do.tcl
.param vcm=1.5 ibias=9.2e-06
Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
Vout OUT 0 DC {vcm} AC 0
Vorp OUTRP 0 DC {vcm}
Vorn OUTRN 0 DC {vcm}
xdut INP INN OUT OUTRP OUTRN IBIAS VDD VSS ota_do
Vcm CM 0 DC {vcm}
Vid ID 0 DC 0
Einp INP CM ID 0 0.5
Einn INN CM ID 0 -0.5

.control
set num_threads=1
option numdgt=7

* differential input swept through zero, output held
dc vid -0.4 0.4 0.001
let iout = i(vout)
let gm_inc = deriv(iout)
meas dc gm_peak max gm_inc
let ratio = gm_inc / gm_peak
meas dc v_neg when ratio=0.9 rise=1
meas dc v_pos when ratio=0.9 fall=last
meas dc i_high max iout
meas dc i_low min iout

* the narrower side sets the range, and the weaker direction the current
let lin_mv = 500 * (v_pos - v_neg - abs(v_pos + v_neg))
let iout_limit_ua = 0.5e6 * (i_high - i_low - abs(i_high + i_low))
let gm_peak_us = gm_peak * 1e6
echo "gm_peak_us = $&gm_peak_us"
echo "lin_mv = $&lin_mv"
echo "iout_limit_ua = $&iout_limit_ua"
.endc
.end

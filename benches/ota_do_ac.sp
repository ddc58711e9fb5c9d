* ota_do transconductance, output conductance, lag and replica ratio
* written by bin/elkbiquadsizer bench from sized/ota_do.tcl and sized/bias_tune.tcl
.param vcm=1.5 itune=5e-06 bias=1
Vdd VDD 0 {vdd}
Vss VSS 0 0
Itune 0 ITUNE {itune*bias}
Vout OUT 0 DC {vcm} AC 0
Vorp OUTRP 0 DC {vcm}
Vorn OUTRN 0 DC {vcm}
xbias ITUNE VCP VCN VDD VSS bias_tune
xdut INP INN OUT OUTRP OUTRN ITUNE VCP VCN VDD VSS ota_do
Vinp INP 0 DC {vcm} AC 0.5
Vinn INN 0 DC {vcm} AC 0.5 180

.control
set num_threads=1
option numdgt=7

* forward transfer, 1 V differential
ac dec 10 1k 10Meg
let iout_re = real(i(vout))
let irep_re = real(i(vorp) - i(vorn))
let iout_ph = cph(i(vout))
meas ac gm_a find iout_re at=1e3
meas ac gmr_a find irep_re at=1e3
meas ac ph_lo find iout_ph at=1e3
meas ac ph_hi find iout_ph at=1e6
let gm_us = gm_a * 1e6
let replica_ratio = gmr_a / gm_a
let lag_deg = (ph_lo - ph_hi) * 180 / pi
set gm_us = $&gm_us
set replica_ratio = $&replica_ratio
set lag_deg = $&lag_deg

* output conductance with the inputs held
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vout[acmag] = 1
ac dec 10 1k 10k
let go_re = real(i(vout))
meas ac go_a find go_re at=1e3
let gain = $gm_us * 1e-6 / (-go_a)

echo "gm_us = $gm_us"
echo "gain = $&gain"
echo "lag_deg = $lag_deg"
echo "replica_ratio = $replica_ratio"
.endc
.end

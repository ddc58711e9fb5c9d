* ota_do linear range of the transconductance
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
Vcm CM 0 DC {vcm}
Vth TH 0 DC 1.5707963
Bsine SINE 0 V = 0.304 * cos(v(TH))
Vid ID SINE DC 0
Einp INP CM ID 0 0.5
Einn INN CM ID 0 -0.5

.control
set num_threads=1
option numdgt=7
set peak_ratio = 1e30
set compression_db = -1e30
set iout_limit_ua = 1e30
foreach step 1.25 1.5 1.75
  alterparam vcm = $step
  reset

  * incremental gm at zero, the middle of nine points
  dc vid -0.004 0.004 0.001
  let gm_inc = deriv(i(vout))
  let gm_zero = gm_inc[4]
  set gm_step = $&gm_zero

  * current at the ends of the differential sweep
  dc vid -0.8 0.8 0.8
  let iout = i(vout)
  let limit = min(iout[2], -iout[0])
  let ratio = limit / ($gm_step * 0.304)
  set ratio_step = $&ratio
  set limit_step = $&limit

  * fundamental over one period of the phase
  dc vth 0.0245436926 6.2831853 0.0490873852
  let product = i(vout) * cos(v(th))
  let points = length(product)
  if points <> 128
    echo "error: phase sweep gave $&points points instead of 128"
  end
  let fundamental = 2 * mean(product)
  let compression = 20 * log10($gm_step * 0.304 / fundamental)
  set compression_step = $&compression

  let gm_us = $gm_step * 1e6
  echo "gm_us_cm$step = $&gm_us"
  echo "peak_ratio_cm$step = $ratio_step"
  echo "compression_db_cm$step = $compression_step"
  if $ratio_step < $peak_ratio
    set peak_ratio = $ratio_step
  end
  if $compression_step > $compression_db
    set compression_db = $compression_step
  end
  let limit_ua = $limit_step * 1e6
  if limit_ua < $iout_limit_ua
    set iout_limit_ua = $&limit_ua
  end
end
echo "peak_ratio = $peak_ratio"
echo "compression_db = $compression_db"
echo "iout_limit_ua = $iout_limit_ua"
.endc
.end

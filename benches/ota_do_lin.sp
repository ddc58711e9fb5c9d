* ota_do linear range of the transconductance
* written by bin/elkbiquadsizer bench from sized/ota_do.tcl and sized/bias_tune.tcl
.param vcm=1.5 itune=5e-06 bias=1
.param vos=0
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
Vthd THD 0 DC 1.5707963
Bsine SINE 0 V = 0.304 * cos(v(TH))
Bhd HD SINE V = 0.29 * cos(v(THD))
Vos OS HD DC {vos}
Vid ID OS DC 0
Einp INP CM ID 0 0.5
Einn INN CM ID 0 -0.5

.control
set num_threads=1
option numdgt=7
set peak_ratio = 1e30
set fundamental_db = 0
set flatness_pct = -1e30
set hd3_dbc = -1e30
set iout_limit_ua = 1e30
foreach step 1.25 1.5 1.75
  alterparam vcm = $step
  reset

  * current at the ends of the differential sweep, about the offset
  dc vid -0.8 0.8 0.8
  let iout = i(vout)
  let limit = min(iout[2] - iout[1], iout[1] - iout[0])
  set limit_step = $&limit

  * fundamental over one period of the phase
  dc vth 0.0245436926 6.2831853 0.0490873852
  let phase = v(th)
  let points = length(phase)
  if points <> 128
    echo "error: phase sweep gave $&points points instead of 128"
  end
  let fundamental = 2 * mean(i(vout) * cos(phase))
  set fundamental_step = $&fundamental

  * third harmonic of the smaller sine
  dc vthd 0.0245436926 6.2831853 0.0490873852
  let phase = v(thd)
  let points = length(phase)
  if points <> 128
    echo "error: phase sweep gave $&points points instead of 128"
  end
  let iout = i(vout)
  let first_cos = 2 * mean(iout * cos(phase))
  let first_sin = 2 * mean(iout * sin(phase))
  let third_cos = 2 * mean(iout * cos(3 * phase))
  let third_sin = 2 * mean(iout * sin(3 * phase))
  let first = first_cos * first_cos + first_sin * first_sin
  let third = third_cos * third_cos + third_sin * third_sin
  let hd3 = 10 * log10(third / first)
  set hd3_step = $&hd3

  * zero input from here on
  alter @vos[dc] = 0

  * incremental gm at zero, the middle of nine points
  dc vid -0.004 0.004 0.001
  let gm_inc = deriv(i(vout))
  let gm_zero = gm_inc[4]
  set gm_step = $&gm_zero

  * The sweep runs past the window, so that every slope in it is a central
  * difference.
  dc vid -0.12 0.12 0.002
  let iout = i(vout)
  let input = v(id)
  let points = length(iout)
  if points <> 121
    echo "error: gm sweep gave $&points points instead of 121"
  end
  let last = points - 1
  let slope = (iout[2, last] - iout[0, last - 2]) / (input[2, last] - input[0, last - 2])
  let level = slope / $gm_step
  let inside = abs(input[1, last - 1]) le 0.101
  let flatness = 100 * vecmax(abs(level - 1) * inside)
  set flatness_step = $&flatness

  * figures of the step
  let gm_us = $gm_step * 1e6
  let ratio = $limit_step / ($gm_step * 0.304)
  let change = 20 * log10($fundamental_step / ($gm_step * 0.304))
  set ratio_step = $&ratio
  set change_step = $&change
  echo "gm_us_cm$step = $&gm_us"
  echo "peak_ratio_cm$step = $ratio_step"
  echo "fundamental_db_cm$step = $change_step"
  echo "flatness_pct_cm$step = $flatness_step"
  echo "hd3_dbc_cm$step = $hd3_step"

  * worst so far
  if $ratio_step < $peak_ratio
    set peak_ratio = $ratio_step
  end
  let size_step = abs($change_step)
  let size_worst = abs($fundamental_db)
  if size_step > size_worst
    set fundamental_db = $change_step
  end
  if $flatness_step > $flatness_pct
    set flatness_pct = $flatness_step
  end
  if $hd3_step > $hd3_dbc
    set hd3_dbc = $hd3_step
  end
  let limit_ua = $limit_step * 1e6
  if limit_ua < $iout_limit_ua
    set iout_limit_ua = $&limit_ua
  end
end
echo "peak_ratio = $peak_ratio"
echo "fundamental_db = $fundamental_db"
echo "flatness_pct = $flatness_pct"
echo "hd3_dbc = $hd3_dbc"
echo "iout_limit_ua = $iout_limit_ua"
.endc
.end

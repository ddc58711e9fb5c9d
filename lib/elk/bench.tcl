# ngspice benches written from a size record

namespace eval elk::bench {
    variable header {* written by bin/elkbiquadsizer bench from sized/@CELL@.tcl
@PARAMS@}

    variable params {.param vcm=@VCM@ ibias=@IBIAS@ bias=1}

    # supplies, bias and the outputs held at vcm, shared by every bench
    variable fixture {Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias*bias}
Vout OUT 0 DC {vcm} AC 0
Vorp OUTRP 0 DC {vcm}
Vorn OUTRN 0 DC {vcm}
xdut INP INN OUT OUTRP OUTRN IBIAS VDD VSS @CELL@}

    # differential AC drive of 1 V
    variable ac_sources {@FIXTURE@
Vinp INP 0 DC {vcm} AC 0.5
Vinn INN 0 DC {vcm} AC 0.5 180}

    variable ac_template {* @CELL@ transconductance, output conductance, lag and replica ratio
@HEADER@
@AC_SOURCES@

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
}

    # The input common mode is stepped over the range that OTA3 sees in the
    # section, with the outputs held at it. Each step gives the peak output
    # current against gm x 0.304 V, and the fall of the fundamental for a
    # 0.304 V peak sine. The sine is a DC sweep of its phase over one period
    # (Vth, 128 midpoints), because the cell is quasi-static there and a DC
    # sweep is much faster than a transient. No meas is used, since meas
    # prints its result on every pass of the loop.
    variable lin_template {* @CELL@ linear range of the transconductance
@HEADER@
@FIXTURE@
Vcm CM 0 DC {vcm}
Vth TH 0 DC 1.5707963
Bsine SINE 0 V = @PEAK@ * cos(v(TH))
Vid ID SINE DC 0
Einp INP CM ID 0 0.5
Einn INN CM ID 0 -0.5

.control
set num_threads=1
option numdgt=7
set peak_ratio = 1e30
set compression_db = -1e30
set iout_limit_ua = 1e30
foreach step @STEPS@
  alterparam vcm = $step
  reset

  * incremental gm at zero, the middle of nine points
  dc vid -0.004 0.004 0.001
  let gm_inc = deriv(i(vout))
  let gm_zero = gm_inc[4]
  set gm_step = $&gm_zero

  * current at the ends of the differential sweep
  dc vid -@SWEEP@ @SWEEP@ @SWEEP@
  let iout = i(vout)
  let limit = min(iout[2], -iout[0])
  let ratio = limit / ($gm_step * @PEAK@)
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
  let compression = 20 * log10($gm_step * @PEAK@ / fundamental)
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
}

    # input common modes, differential sweep end and working peak (V)
    variable lin_steps {1.25 1.5 1.75}
    variable lin_sweep 0.8
    variable lin_peak 0.304
}

proc elk::bench::fill {template record vcm} {
    variable header
    variable params
    variable fixture
    variable ac_sources
    set text [string map [list @HEADER@ $header @AC_SOURCES@ $ac_sources] $template]
    set text [string map [list @PARAMS@ $params @FIXTURE@ $fixture] $text]
    set values [list @CELL@ [dict get $record cell] @VCM@ $vcm \
        @IBIAS@ [format %g [dict get $record ibias]]]
    return [string map $values $text]
}

proc elk::bench::ac {record {vcm 1.5}} {
    variable ac_template
    return [fill $ac_template $record $vcm]
}

proc elk::bench::lin {record {vcm 1.5}} {
    variable lin_template
    variable lin_steps
    variable lin_sweep
    variable lin_peak
    set text [fill $lin_template $record $vcm]
    return [string map [list @STEPS@ $lin_steps @SWEEP@ $lin_sweep @PEAK@ $lin_peak] $text]
}

# The parameters, fixture and AC drive of the AC bench, for decks of other tools
proc elk::bench::ac_sources {record {vcm 1.5}} {
    variable ac_sources
    return [fill "@PARAMS@\n$ac_sources" $record $vcm]
}

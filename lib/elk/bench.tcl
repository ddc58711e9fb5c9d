# ngspice benches written from the size records

namespace eval elk::bench {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]

    # benches of each cell
    variable kinds {ota_do {ac lin} bias_tune {dc start}}

    variable header {* written by bin/elkbiquadsizer bench from sized/@OWN@.tcl and sized/@OTHER@.tcl
@PARAMS@}

    variable params {.param vcm=@VCM@ itune=@ITUNE@ bias=1}

    # Supplies, Itune and the outputs held at vcm, shared by the OTA benches.
    # Itune comes from ground, so the supply current leaves it out.
    variable fixture {Vdd VDD 0 {vdd}
Vss VSS 0 0
Itune 0 ITUNE {itune*bias}
Vout OUT 0 DC {vcm} AC 0
Vorp OUTRP 0 DC {vcm}
Vorn OUTRN 0 DC {vcm}
xbias ITUNE VCP VCN VDD VSS @BIAS@
xdut INP INN OUT OUTRP OUTRN ITUNE VCP VCN VDD VSS @CELL@}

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

    # The bias cell sits on its own supply VDDB, so that its current is read
    # apart from that of the ota_do it feeds.
    variable loaded {Vss VSS 0 0
Itune 0 ITUNE {itune*bias}
Vinp INP 0 DC {vcm}
Vinn INN 0 DC {vcm}
Vout OUT 0 DC {vcm}
Vorp OUTRP 0 DC {vcm}
Vorn OUTRN 0 DC {vcm}
xbias ITUNE VCP VCN VDDB VSS @BIAS@
xdut INP INN OUT OUTRP OUTRN ITUNE VCP VCN VDD VSS @CELL@}

    variable dc_template {* @BIAS@ supply current and @CELL@ current per side against Itune
@HEADER@
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
@LOADED@

.control
set num_threads=1
option numdgt=7
op
let itune_a = @itune[dc]
let cell_a = -i(vddb)
let side_a = (i(vorp) + i(vorn)) / 2 / (@REPLICA_RATIO@ * @REPLICA_TRIM@)
let cell_ua = cell_a * 1e6
let cell_ratio = cell_a / itune_a
let side_ratio = side_a / itune_a
echo "cell_ua = $&cell_ua"
echo "cell_ratio = $&cell_ratio"
echo "side_ratio = $&side_ratio"
.endc
.end
}

    # The op takes each supply's DC value, while the transient starts from
    # the ramp's 0 V at t = 0.
    variable start_template {* @BIAS@ and @CELL@ start-up from a supply ramp with Itune applied
@HEADER@
Vdd VDD 0 DC {vdd} PWL(0 0 @RAMP@ {vdd})
Vddb VDDB 0 DC {vdd} PWL(0 0 @RAMP@ {vdd})
@LOADED@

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
tran @STEP@ @STOP@ 0 @STEP@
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
}

    # supply ramp, end of the transient and its step (s, as ngspice reads them)
    variable start_ramp 10u
    variable start_stop 11u
    variable start_step 20n
}

proc elk::bench::fail {source message} {
    return -code error -errorcode {ELK BENCH} "$source: $message"
}

# A committed size record, for the other cell of a bench
proc elk::bench::sized {cell} {
    variable root
    return [elk::cell::read [file join $root sized $cell.tcl]]
}

# The OTA benches take an OTA's record and read the bias cell's committed
# one, and the bias benches the other way round.
proc elk::bench::fill {template ota bias own vcm} {
    variable header
    variable params
    variable fixture
    variable ac_sources
    variable loaded
    set text [string map [list @HEADER@ $header @AC_SOURCES@ $ac_sources @LOADED@ $loaded] $template]
    set text [string map [list @PARAMS@ $params @FIXTURE@ $fixture] $text]

    set cells [list [dict get $ota cell] [dict get $bias cell]]
    if {$own eq "bias"} {
        set cells [lreverse $cells]
    }
    set values [list @OWN@ [lindex $cells 0] @OTHER@ [lindex $cells 1] \
        @CELL@ [dict get $ota cell] @BIAS@ [dict get $bias cell] \
        @VCM@ $vcm @ITUNE@ [format %g [dict get $bias ibias]]]
    foreach key {replica_ratio replica_trim} {
        if {[dict exists $ota $key]} {
            lappend values @[string toupper $key]@ [dict get $ota $key]
        }
    }
    return [string map $values $text]
}

# The OTA benches take the committed bias cell unless they are given one.
proc elk::bench::bias_of {bias} {
    if {$bias eq ""} {
        return [sized bias_tune]
    }
    return $bias
}

proc elk::bench::ac {record {vcm 1.5} {bias ""}} {
    variable ac_template
    return [fill $ac_template $record [bias_of $bias] ota $vcm]
}

proc elk::bench::lin {record {vcm 1.5} {bias ""}} {
    variable lin_template
    variable lin_steps
    variable lin_sweep
    variable lin_peak
    set text [fill $lin_template $record [bias_of $bias] ota $vcm]
    return [string map [list @STEPS@ $lin_steps @SWEEP@ $lin_sweep @PEAK@ $lin_peak] $text]
}

# The side current is read at the replica outputs, so the record of ota_do
# must give their ratio and trim.
proc elk::bench::dc {record {vcm 1.5}} {
    variable dc_template
    set ota [sized ota_do]
    foreach key {replica_ratio replica_trim} {
        if {![dict exists $ota $key]} {
            fail [dict get $ota cell] "missing key '$key', which the bias bench divides by"
        }
    }
    return [fill $dc_template $ota $record bias $vcm]
}

proc elk::bench::start {record {vcm 1.5}} {
    variable start_template
    variable start_ramp
    variable start_stop
    variable start_step
    set text [fill $start_template [sized ota_do] $record bias $vcm]
    return [string map [list @RAMP@ $start_ramp @STOP@ $start_stop @STEP@ $start_step] $text]
}

# One bench of a cell by its kind
proc elk::bench::write {record kind} {
    variable kinds
    set cell [dict get $record cell]
    if {![dict exists $kinds $cell]} {
        fail $cell "no benches (known cells: [join [dict keys $kinds] {, }])"
    }
    set known [dict get $kinds $cell]
    if {$kind ni $known} {
        fail $cell "unknown bench '$kind' (known: [join $known {, }])"
    }
    return [$kind $record]
}

# The parameters, fixture and AC drive of the AC bench, for decks of other
# tools. These instantiate bias_tune and ota_do, so such a deck needs both
# netlists.
proc elk::bench::ac_sources {record {vcm 1.5} {bias ""}} {
    variable ac_sources
    return [fill "@PARAMS@\n$ac_sources" $record [bias_of $bias] ota $vcm]
}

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
    # section, with the outputs held at it. Each step gives gm at zero input,
    # the peak output current against gm x 0.304 V, the change of the
    # fundamental for a 0.304 V peak sine, the flatness of gm up to 0.1 V
    # and HD3 for a 0.29 V peak sine. A sine is a DC sweep of its phase over
    # one period (128 midpoints), because the cell is quasi-static there and
    # a DC sweep is much faster than a transient. No meas is used, since meas
    # prints its result on every pass of the loop.
    #
    # The peak current and both sines are taken about the input offset vos,
    # which Vos holds in series with the sweep source, so that no sweep limit
    # has to pass through a string. Limits printed by $& keep six digits and
    # can drop a point of a three-point sweep. Vos is set to zero for gm and
    # its flatness, and reset restores it on the next step.
    variable lin_template {* @CELL@ linear range of the transconductance
@HEADER@
.param vos=0
@FIXTURE@
Vcm CM 0 DC {vcm}
Vth TH 0 DC 1.5707963
Vthd THD 0 DC 1.5707963
Bsine SINE 0 V = @PEAK@ * cos(v(TH))
Bhd HD SINE V = @HD3_PEAK@ * cos(v(THD))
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
foreach step @STEPS@
  alterparam vcm = $step
  reset

  * current at the ends of the differential sweep, about the offset
  dc vid -@SWEEP@ @SWEEP@ @SWEEP@
  let iout = i(vout)
  let limit = min(iout[2] - iout[1], iout[1] - iout[0])
  set limit_step = $&limit

  * fundamental over one period of the phase
  dc vth @PHASE@
  let phase = v(th)
  let points = length(phase)
  if points <> 128
    echo "error: phase sweep gave $&points points instead of 128"
  end
  let fundamental = 2 * mean(i(vout) * cos(phase))
  set fundamental_step = $&fundamental

  * third harmonic of the smaller sine
  dc vthd @PHASE@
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
  dc vid -@REACH@ @REACH@ @FINE@
  let iout = i(vout)
  let input = v(id)
  let points = length(iout)
  if points <> @FINE_POINTS@
    echo "error: gm sweep gave $&points points instead of @FINE_POINTS@"
  end
  let last = points - 1
  let slope = (iout[2, last] - iout[0, last - 2]) / (input[2, last] - input[0, last - 2])
  let level = slope / $gm_step
  let inside = abs(input[1, last - 1]) le @WINDOW@
  let flatness = 100 * vecmax(abs(level - 1) * inside)
  set flatness_step = $&flatness

  * figures of the step
  let gm_us = $gm_step * 1e6
  let ratio = $limit_step / ($gm_step * @PEAK@)
  let change = 20 * log10($fundamental_step / ($gm_step * @PEAK@))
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
}

    # input common modes, differential sweep end, working peak and the peak
    # of the HD3 sine (V)
    variable lin_steps {1.25 1.5 1.75}
    variable lin_sweep 0.8
    variable lin_peak 0.304
    variable lin_hd3_peak 0.29

    # gm flatness window, the step of its sweep and the sweep end (V)
    variable lin_window 0.1
    variable lin_fine 0.002
    variable lin_reach 0.12

    # phase sweep of one period at 128 midpoints (rad)
    variable lin_phase {0.0245436926 6.2831853 0.0490873852}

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
    variable lin_hd3_peak
    variable lin_window
    variable lin_fine
    variable lin_reach
    variable lin_phase
    set text [fill $lin_template $record [bias_of $bias] ota $vcm]

    # Points within half a step of the window's edge count as inside it.
    set window [format %g [expr {$lin_window + $lin_fine / 2.0}]]
    set points [expr {round(2 * $lin_reach / $lin_fine) + 1}]
    return [string map [list @STEPS@ $lin_steps @SWEEP@ $lin_sweep @PEAK@ $lin_peak \
        @HD3_PEAK@ $lin_hd3_peak @REACH@ $lin_reach @FINE@ $lin_fine @WINDOW@ $window \
        @FINE_POINTS@ $points @PHASE@ $lin_phase] $text]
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

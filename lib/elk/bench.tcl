# ngspice benches written from a size record

namespace eval elk::bench {
    variable header {* written by bin/elkbiquadsizer bench from sized/@CELL@.tcl
@PARAMS@}

    variable params {.param vcm=@VCM@ ibias=@IBIAS@}

    # supplies, bias and the outputs held at vcm, shared by every bench
    variable fixture {Vdd VDD 0 {vdd}
Vss VSS 0 0
Ibias VDD IBIAS {ibias}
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

    variable lin_template {* @CELL@ linear range of the transconductance
@HEADER@
@FIXTURE@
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
}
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
    return [fill $lin_template $record $vcm]
}

# The parameters, fixture and AC drive of the AC bench, for decks of other tools
proc elk::bench::ac_sources {record {vcm 1.5}} {
    variable ac_sources
    return [fill "@PARAMS@\n$ac_sources" $record $vcm]
}

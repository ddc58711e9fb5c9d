# Mirror study of ota_do

The PMOS mirrors of ota_do set two things that pull against each other. Their diode node dp carries the OTA's first nondominant pole, and the plan allows each OTA at most 1 degree of lag at 1 MHz (review item R1). Their mismatch sets gm1/gm2 of the two OTAs that make Qd, and the worst of 40 mismatch samples must keep Qd within 4 % (review item R8). The mirror width and the current trade these two against each other and against the supply current. This study runs a few candidates on the schematic and picks one.

The study was made for the plain-pair ota_do and is kept as the record of that choice. The input-stage study (Input-stage study of ota_do) has since replaced it, and ota_do now has a triplet input stage. The study's tool, tools/mirror_study.tcl, scaled only the groups of the plain pair and read the phase of dp as a single pole, so it could not run on the triplet record (the triplet's dp shows a small phase lead at 1 MHz and the tool stopped). The tool, its candidate list and the library procedures that only it used have therefore been removed from the project. Every table below was made at commit 50f98102647af751082ed84d5c0d4cb86fc555f8, and this note describes the tool as it stood there. A checkout of that commit still runs it.

## Candidates

Each candidate is a current per side and one width for the four groups mirror_p, cascode_p, mirror_n and cascode_n, all at L = 1 um. The candidates were listed in tools/mirror_candidates.tcl. The tool starts from sized/ota_do.tcl and scales ibias, the input pair and bias_n with the current, so every current density stays where it is. It scales the finger count where that comes out whole and the finger width otherwise (the 2.3 uA candidate has one 5 um input finger and bias_n at 2 um by 2 fingers, for example). The cascode bias branches are mirrored from the bias_n diode, so their current does not change between candidates. Each variant's record and netlist are written to build/study/NAME/, and sized/ is not touched. The i9u2_w4 variant was the committed record at that commit. Its netlist matched build/netlist/ota_do.spice device for device, and its 12 lag figures matched those of a signoff schematic run (`signoff sim signoff/biquad_hq.toml ota --schematic`) to every printed digit. The header that signoff writes into each of its runs includes the same files of the combined models with the same switches.

| candidate | current per side | mirror and cascode width |
|---|---|---|
| i2u3_w4 | 2.3 uA | 4 um |
| i4u6_w4 | 4.6 uA | 4 um |
| i9u2_w4 | 9.2 uA | 4 um |
| i9u2_w2 | 9.2 uA | 2 um |

## What is measured

Every figure comes from its own ngspice process, at most four at once, each in its own folder under build/study/NAME/. Every deck starts with a header that the tool writes. It includes the kit's combined models file by file and sets the corner, supply, temperature, mismatch switch and seed. The settings below are behind every figure of this note.

| setting | value |
|---|---|
| models | combined models of sky130A under $PDK_ROOT (sky130A/libs.tech/combined): the continuous parameter and model files, corners/CORNER.spice with its specialized_cells.spice, and the rescap pair of the corner |
| corners | tt with typical R and C, ss with high R and C, ff with low R and C |
| statistics | MC_PR_SWITCH=0, and MC_MM_SWITCH=0 except in the mismatch samples (1), with `.option seed` set to the sample |
| simulator | ngspice 45 in HSPICE compatibility mode (`set ngbehavior=hsa` in a .spiceinit in each run folder) |
| threads | one, from `set num_threads=1` in every deck and OMP_NUM_THREADS=1 |
| output digits | `option numdgt=7` in the lag runs (the OTA bench), `set numdgt=10` in the mirror pole and mismatch runs |

Each figure is read as follows.

| figure | condition | how |
|---|---|---|
| mirror pole | TT, 3.3 V, 27 C | phase lag of v(dp) at 1 MHz against 1 kHz, with the OTA bench's drive, solved for a single pole |
| lag | tt, ss, ff at 3.0 and 5.5 V and -40 and 125 C | the OTA bench of benches/ota_do_ac.sp (elk::bench::ac), phase of the output current at 1 MHz against 1 kHz |
| gm1/gm2 | TT, 3.3 V, 27 C, seeds 1 to 40 | two OTAs side by side, each with its own ideal IBIAS, mismatch on (MC_MM_SWITCH=1), gm at 1 kHz |
| worst Qd error | same samples | the greatest \|sqrt(gm1/gm2) - 1\|, since Qd = sqrt(gm1 C2/(gm2 C1)) |
| supply current | TT, 3.3 V, 27 C | current from VDD of one OTA in the bench, IBIAS and both replica branches included |

The chosen point is the candidate with the least supply current of those whose worst lag is at most 1 degree and whose worst Qd error is at most 4 %. The limits and the pick were in lib/elk/study.tcl at that commit, with their tests in tests/study.test.

As a cross-check of the mirror pole the tool also reads two other figures at the same point. One is gm of the diode device MPDP over the capacitance on dp summed from the operating point that ngspice reports for every device on dp (intrinsic BSIM4 capacitances plus overlap and junction capacitors). The other drives dp with an AC current while the inputs are held and reads the node's conductance and capacitance.

## Results

The tables below are the tool's output, copied from build/study/table.md, except that the models row names the model set where the tool prints its full path on the machine. They were made with

    tclsh tools/mirror_study.tcl

in the repository root, on 2026-12-23, at commit 50f98102647af751082ed84d5c0d4cb86fc555f8 with no local changes in lib, tools or sized. The 212 ngspice runs took 21 s on four cores. A rerun of the same commit on ngspice 45 gives the same tables to every printed digit.

| item | value |
|---|---|
| command | `tclsh tools/mirror_study.tcl` |
| date | 2026-12-23 22:22 UTC |
| commit | 50f98102647af751082ed84d5c0d4cb86fc555f8 |
| ngspice | 212 processes, at most 4 at once, one thread each, 21 s |
| models | combined models of sky130A under $PDK_ROOT (sky130A/libs.tech/combined), ngspice 45, ngbehavior=hsa, one thread |

| candidate | current per side (uA) | mirror W/L (um) | mirror pole (MHz) | worst lag (deg) | at | sigma gm1/gm2 (%) | worst Qd error (%) | seed | supply (uA) | passes |
|---|---|---|---|---|---|---|---|---|---|---|
| i2u3_w4 | 2.30 | 4/1 | 124.9 | 1.120 | ff_3.0V_125C | 8.44 | 8.69 | 38 | 23.4 | no |
| i4u6_w4 | 4.60 | 4/1 | 142.4 | 0.746 | ff_3.0V_125C | 5.22 | 5.67 | 38 | 38.9 | no |
| i9u2_w4 | 9.20 | 4/1 | 143.2 | 0.636 | ff_3.0V_125C | 2.88 | 3.36 | 38 | 71.3 | yes |
| i9u2_w2 | 9.20 | 2/1 | 120.7 | 0.702 | ss_3.0V_125C | 1.73 | 2.34 | 16 | 71.4 | yes |

Chosen: i9u2_w4, the least supply current of the candidates that pass (worst lag at most 1.0 deg and worst Qd error at most 4.0 %): i9u2_w4, i9u2_w2.

Least gm/go of the main output over the same points (row ota_gain asks at least 2000, not part of the pick)

| candidate | least gm/go | at |
|---|---|---|
| i2u3_w4 | 7310 | ss_3.0V_125C |
| i4u6_w4 | 5349 | ff_3.0V_125C |
| i9u2_w4 | 3017 | ff_3.0V_125C |
| i9u2_w2 | 891 | ss_3.0V_125C |

Lag at 1 MHz against 1 kHz (deg)

| point | i2u3_w4 | i4u6_w4 | i9u2_w4 | i9u2_w2 |
|---|---|---|---|---|
| tt_3.0V_-40C | 0.617 | 0.503 | 0.465 | 0.518 |
| tt_3.0V_125C | 1.104 | 0.730 | 0.635 | 0.694 |
| tt_5.5V_-40C | 0.601 | 0.488 | 0.446 | 0.486 |
| tt_5.5V_125C | 1.093 | 0.716 | 0.615 | 0.658 |
| ss_3.0V_-40C | 0.619 | 0.506 | 0.467 | 0.528 |
| ss_3.0V_125C | 1.089 | 0.719 | 0.636 | 0.702 |
| ss_5.5V_-40C | 0.603 | 0.490 | 0.448 | 0.494 |
| ss_5.5V_125C | 1.081 | 0.704 | 0.614 | 0.663 |
| ff_3.0V_-40C | 0.615 | 0.501 | 0.463 | 0.510 |
| ff_3.0V_125C | 1.120 | 0.746 | 0.636 | 0.687 |
| ff_5.5V_-40C | 0.600 | 0.486 | 0.445 | 0.480 |
| ff_5.5V_125C | 1.107 | 0.734 | 0.618 | 0.654 |

Mirror node dp at TT, 3.3 V, 27 C

| candidate | pole from phase of v(dp) (MHz) | pole from dp admittance (MHz) | g of dp (uS) | C of dp (fF) | pole from op (MHz) | gm of MPDP (uS) | C summed at op (fF) | op/phase | mean gm1/gm2 |
|---|---|---|---|---|---|---|---|---|---|
| i2u3_w4 | 124.9 | 201.7 | 25.71 | 20.3 | 146.3 | 25.96 | 28.2 | 1.171 | 1.01014 |
| i4u6_w4 | 142.4 | 261.1 | 37.42 | 22.8 | 185.0 | 38.02 | 32.7 | 1.300 | 1.00650 |
| i9u2_w4 | 143.2 | 291.3 | 49.28 | 26.9 | 198.8 | 50.68 | 40.6 | 1.389 | 1.00391 |
| i9u2_w2 | 120.7 | 233.7 | 27.77 | 18.9 | 173.1 | 30.11 | 27.7 | 1.434 | 1.00223 |

## Chosen point

The chosen point is i9u2_w4, 9.2 uA per side with 4/1 um mirrors, which was the committed record at that commit. It lags at most 0.636 degree at 1 MHz (ff, 3.0 V, 125 C), its worst Qd sample is 3.36 % off, and one OTA draws 71.3 uA.

The two lower currents miss the matching limit, and 2.3 uA per side also misses the lag limit at 125 C. Only the two 9.2 uA candidates pass, and their supply currents differ by 0.1 uA, so the rule of least supply current decides between them by very little. The 2 um mirrors give more matching margin (2.34 % against 3.36 %) and less lag margin (0.702 against 0.636 degree). They are not a real alternative, though, because the 2 um NMOS mirror leaves gm/go at 891 at ss, 3.0 V, 125 C, far under the 2000 of row ota_gain. A candidate with 2 um PMOS mirrors and 4 um NMOS mirrors was not run.

Note that the supply current here includes both replica branches with their outputs held at 1.5 V, as in the OTA bench.

## How close the pole figures are

The three pole figures do not agree well. The operating-point figure is 1.17 to 1.43 times the phase figure, and the admittance figure is higher than both. We read them as follows. The operating-point sum treats every other node as an AC ground. In the circuit the cascode sources and the shared cascode bias VCP move with dp, and the diode's own drain current has a capacitive part that returns to dp through its cascode, so the capacitance that dp shows is less than the sum. The phase of v(dp) also carries the excess phase of the input pair's drain current (its gate-to-drain transcapacitance and overlap), which neither of the other two figures contains, so the phase figure is the lowest. This reading comes from a few scratch runs outside the tool and is not proven by the study itself.

The phase figure is the one that the signal sees, so it is the one in the main table. Note that narrowing the mirrors at 9.2 uA lowers the pole (120.7 against 143.2 MHz), because the input pair's drains stay on dp while the diode's gm falls with the width. At that commit the phase-to-pole code was checked in tests/study.test against an RC stand-in with a 50.00 MHz pole.

## What the study does not cover

- Mismatch is run only at TT, 3.3 V and 27 C, and only at nominal bias, not over the Itune range.
- Everything is on the schematic. The extracted layout adds wiring capacitance on dp, which lowers the pole, and the row ota_lag after extraction is the real check.
- The Qd error counts gm1/gm2 only. The mismatch of C1 and C2 is left out.
- Each OTA gets its own ideal IBIAS, so the mismatch of the ITUNE distribution mirror, which moves gm1/gm2 directly, is left out.
- The worst of 40 samples is a rough estimate of the tail. The seeds are the same for every candidate, and seed 38 gives the worst sample for all three 4 um candidates.
- The lag is read at the 12 corner points only, and the mirror pole at TT only.
- The supply current is one OTA alone. The section's three OTAs and the bias are not summed.

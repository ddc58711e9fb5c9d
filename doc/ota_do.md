# ota_do, the double-output transconductor

ota_do is the symmetrical current-mirror OTA of the section, with a second pair of outputs. A linearised NMOS input stage works into two PMOS diodes. Each diode is copied 1:1 to an output branch, and side B is folded back by an NMOS mirror, so the main output delivers gm (INP - INN). A third PMOS on each diode, at the ratio 1/k1, gives the replica outputs OUTRP and OUTRN. Every branch that ends on an output, the replicas included, has a low-voltage cascode at L = 4 um. The cell has no bias of its own. Its tail gate NB and its cascode gates VCP and VCN come from the bias cell bias_tune, which makes them from Itune (see bias_tune, the bias cell of the section).

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, common mode 1.25 V to 1.75 V |
| OUT | output | main output, gm (INP - INN) |
| OUTRP, OUTRN | output | replica outputs, 1/k1 times the currents of sides A and B |
| NB | input | tail gate, the ITUNE line of the bias cell; 12 uA per side at Itune = 5 uA |
| VCP, VCN | input | PMOS and NMOS cascode gates from the bias cell |
| VDD, VSS | supply | 3.0 V to 5.5 V, ground |

## Input stage

The input stage is a multi-tanh triplet. Two offset pairs each put a wide device (L = 2 um) on one input and a narrow one (L = 8 um) on the other, the other way round in the second pair, so their tanh curves sit on either side of zero. A third, balanced pair of small W/L at the centre fills the dip between them. The outer tails each carry 0.8 of the current per side and the centre tail 0.4, so the diodes see 12 uA each at balance and the stage can steer up to 24 uA.

A plain pair at this current would give about 190 uS and hold its gm only to about 40 mV. The triplet gives 45 uS at TT, 3.3 V, 27 C and delivers 1.44 times gm x 0.304 V at the trimmed bias of the cold fast corner, which is what OTA3 needs in the section. Its gm follows the bias as Itune^0.72, so the trim still reaches 1.00 MHz at every corner. The fundamental at 0.304 V peak is 0.6 to 2.3 dB larger than gm x 0.304 V, because gm rises a little off centre. This expansion is not bounded by any row. How the stage was chosen is described in the input-stage study (Input-stage study of ota_do).

## Sizes

The sizes are in sized/ota_do.tcl, which is the record of the study's candidate triplet_i12u0_w5 with the replica trim set on the OTA bench and three times its tail fingers at the same current. The netlist writer, the bench writers and the layout generator all read that dict. In the dict w is the finger width, so the SPICE width is w times nf. The input devices are split in halves (suffixes 1 and 2), so that each sub-pair can be drawn in common centroid.

| group | devices | device | L (um) | finger W (um) x nf | current |
|---|---|---|---|---|---|
| input | MAP1, MAP2, MBN1, MBN2 (wide) | nfet_g5v0d10v5 | 2 | 5.87 x 5, per half | 9.6 uA per pair at balance |
| input_narrow | MAN1, MAN2, MBP1, MBP2 | nfet_g5v0d10v5 | 8 | 3.26 x 2, per half | |
| input_centre | MCP1, MCP2, MCN1, MCN2 | nfet_g5v0d10v5 | 8 | 2.61 x 1, per half | 2.4 uA per side |
| tail | MTAILA, MTAILB | nfet_g5v0d10v5 | 4 | 8.35 x 6 | 9.6 uA each |
| tail_centre | MTAILC | nfet_g5v0d10v5 | 4 | 4.175 x 6 | 4.8 uA |
| mirror_p | MPDP, MPOP, MPDN, MPON, replicas MPRP, MPRN | pfet_g5v0d10v5 | 1 | 5 x 1 (replicas 5.295) | 12 uA |
| cascode_p | MCDP, MCOP, MCDN, MCON, replicas MCRP, MCRN, each with its bulk on its source | pfet_g5v0d10v5 | 4 | 7.825 x 4 (replicas 8.285) | 12 uA |
| mirror_n | MNMD, MNMO | nfet_g5v0d10v5 | 1 | 5 x 1 | 12 uA |
| cascode_n | MCNMD, MCNMO | nfet_g5v0d10v5 | 4 | 5.215 x 4 | 12 uA |

The diode paths of both mirrors are wide-swing cascodes: the cascode sits inside the diode loop, so the mirror devices of the diode and the output see nearly the same VDS.

## Cascode bias

The cascode gates come from the bias cell, where each is a stack of a copy of the cascode at its current density and a triode device whose drop is what the mirror gets across it. How that stack was sized is in the note of the bias cell.

Each PMOS cascode sits in a well of its own with its bulk on its source. Note that the output cascodes are at L = 4 um, not 2 um. In the kit's pfet_g5v0d10v5 the L = 2 um bin gives a much higher gds at 125 C, and the L = 3 um W = 4.5 um fingers fall between bins and give a bulk current of nearly 200 nS. These two were scratch runs whose model set was not recorded, and no tool of the project repeats them. At L = 4 um and 5.5 V the kit's model gives the cascode a drain-to-bulk current (the impact-ionisation current isub) that grows with VDS. With the bulk on VDD that current bypassed the cascode and was most of go at 5.5 V and cold (3.4 nA, or 10.8 of 15.8 nS, at half the bias, ff, -40 C). That split comes from a scratch operating point of the schematic before the bias cell (commit 39ed2e5), in signoff's deck of the OTA bench with its header of the kit's combined models, ngspice 45 and one thread. No tool of the project repeats it. With the bulk on the source the current returns through the cascode, which the mirror device feeds at a fixed current.

## Figures

The rows of signoff/biquad_hq.toml hold the OTA at tt, ss and ff, each at 3.0 and 5.5 V and at -40 and 125 C, with the bias cell in the bench and Itune at 0.5x, 1x and 2x of 5 uA. The table comes from `signoff run signoff/biquad_hq.toml` on the tree committed with the bias cell, after extraction (parasitics "c"), with the kit's combined models (sky130A/libs.tech/combined under $PDK_ROOT, with the corner's R and C files) and ngspice 45 in HSPICE compatibility mode with one thread. The lag is in degrees at 1 MHz.

| point | gm (uS) | gm/go at 0.5x | gm/go | gm/go at 2x | lag at 0.5x | lag | lag at 2x | replica ratio |
|---|---|---|---|---|---|---|---|---|
| tt, 3.0 V, -40 C | 54.41 | 3312 | 3542 | 2891 | 0.570 | 0.436 | 0.330 | 1.0598 |
| tt, 5.5 V, -40 C | 54.87 | 3899 | 4498 | 4573 | 0.467 | 0.367 | 0.281 | 1.0597 |
| tt, 3.0 V, 125 C | 38.65 | 2797 | 2497 | 1172 | 1.004 | 0.741 | 0.656 | 1.0604 |
| tt, 5.5 V, 125 C | 38.87 | 3743 | 4099 | 3496 | 0.886 | 0.667 | 0.610 | 1.0606 |
| ss, 3.0 V, -40 C | 57.70 | 3718 | 3939 | 3136 | 0.612 | 0.451 | 0.325 | 1.0603 |
| ss, 5.5 V, -40 C | 58.18 | 4392 | 5058 | 5094 | 0.510 | 0.381 | 0.276 | 1.0603 |
| ss, 3.0 V, 125 C | 39.86 | 3060 | 2662 | 1146 | 1.019 | 0.744 | 0.641 | 1.0611 |
| ss, 5.5 V, 125 C | 40.09 | 4127 | 4481 | 3758 | 0.901 | 0.667 | 0.591 | 1.0612 |
| ff, 3.0 V, -40 C | 51.23 | 2963 | 3185 | 2659 | 0.528 | 0.419 | 0.333 | 1.0592 |
| ff, 5.5 V, -40 C | 51.67 | 3477 | 4005 | 4106 | 0.424 | 0.350 | 0.284 | 1.0592 |
| ff, 3.0 V, 125 C | 37.43 | 2561 | 2339 | 1178 | 0.995 | 0.742 | 0.674 | 1.0598 |
| ff, 5.5 V, 125 C | 37.65 | 3404 | 3753 | 3249 | 0.876 | 0.672 | 0.633 | 1.0599 |

Every binding OTA row is met at the 12 points. gm/go is least at 125 C and 3.0 V at every bias (2561 at half the bias, 2339 at nominal bias and 1146 at twice the bias). The lag at nominal bias is at most 0.744 degree. At half the bias it passes 1 degree at ss and tt, 3.0 V, 125 C (stretch row ota_lag_low_bias, up to 1.019 degree), since the nondominant poles follow gm down.

The replica finger is drawn 5.30 um wide, because the kit's generator draws each device from its centre and rounds a width that ends in 5 nm up by 5 nm. The schematic's 5.295 um and the drawn 5.30 um are well inside LVS's 1 %.

## The gm window

Row ota_gm holds gm at nominal bias inside a window from which the trim can still reach f0d = 1.00 MHz. The window is derived from the typical gm that the input-stage study gives the chosen cell, 45.0 uS at TT, 3.3 V, 27 C, on the assumption that C1 and C2 will be sized for it (7.81 pF and 6.57 pF for pole pair A). They are not sized yet. sized/biquad_hq.tcl still holds the worked example's values for 50 uS (8.68 pF and 7.30 pF), and the section's sizing to the simulated gm is an open item. f0d goes as gm/C, so a gm that the trim range can bring back satisfies

    gm_typical (C_high/C_nominal) / s(2)  <=  gm  <=  gm_typical (C_low/C_nominal) / s(0.5)

where s(r) is gm at r times the nominal bias over gm at nominal bias. The input-stage study measured s(2) = 1.608 and s(0.5) = 0.596 at TT, 3.3 V, 27 C, and a 20 um x 20 um cap_mim_m3_1 unit of 812.0 fF at tt, 914.0 fF with high capacitance and 715.9 fF with low capacitance (ratios 1.1256 and 0.8816). The window is then 31.5 to 66.6 uS, centred on 49.0 uS with a half width of 0.358 of its centre. The row that it replaces (96 to 200 uS, derived the same way for the plain pair) had a half width of 0.351 of its centre, so the new row is narrowed to 32 to 66 uS (0.347 of its centre of 49 uS). After extraction gm runs from 37.4 to 58.2 uS over the 12 points.

## Over the tuning range

Before the bias cell, the input-stage study's bias sweep (schematic, same model set) gave gm/go of 1876 at half the bias (ff, 5.5 V, -40 C), under the 2000 of row ota_gain_low_bias, and the sign-off run of that tree gave 1865 after extraction. With the cascode bulks on their sources and the bias cell's stacks the row is met, as the table above shows. The needed Itune runs from 0.733x (ff, 5.5 V, -40 C) to 1.525x (ss, 3.0 V, 125 C) in the study.

The saturation survey (Saturation survey of ota_do and bias_tune) checks every device of both cells on the schematic at the 12 points, at 0.5x, 1x and 2x and at input common modes of 1.25, 1.5 and 1.75 V. Only the centre tail MTAILC is short of saturation, at twice the bias and an input common mode of 1.25 V, at all 12 points (by 87 mV at ss, 3.0 V, 125 C). It still carries most of its current, so gm and the linear range move little, but it is not a saturated branch. The centre pair's small W/L (0.65 per side at 4.8 uA) sets the tail's drain voltage, and a larger W/L gives the centre pair more of the gm and costs peak ratio (about 1.23 instead of 1.44 at 4/4 um). Three times the tail fingers, at the same currents, brought the outer tails back into saturation and the centre tail at nominal and half the bias. The PMOS output cascodes keep only 6 mV at twice the bias, ss, 3.0 V, 125 C with the outputs at 1.75 V.

## Linear range

The linear-range bench (benches/ota_do_lin.sp) steps the input common mode over 1.25, 1.5 and 1.75 V with the outputs held there. At each step it takes gm at zero from a 1 mV sweep, the output current at 0.8 V differential drive in the weaker direction, and the fundamental of the output current for a 0.304 V peak sine from a DC sweep of the sine's phase (128 points). It prints the least peak ratio (that current over gm x 0.304 V) and the greatest compression (20 log10 of gm x 0.304 V over the fundamental, positive when the fundamental falls). The bench's own tests check both against hand values of a tanh stand-in, the worst common mode from either end, and that a bias parameter reaches the cell.

Rows ota_lin_peak_ratio (at least 1.4) and ota_lin_compression (at most 1 dB) hold them at the 12 points at nominal bias and at 0.6x bias. The figures below come from two runs on commit 3153218 with the kit's combined models. The first is `signoff sim signoff/biquad_hq.toml ota_lin --schematic`, and the second is the sign-off run of the CI job on a clean clone (`signoff run signoff/biquad_hq.toml`, after extraction).

| figure | schematic | after extraction |
|---|---|---|
| least peak ratio at nominal bias | 1.439 (ss, 3.0 V, -40 C) | 1.439 (ss, 3.0 V, -40 C) |
| peak ratio at 0.6x bias and -40 C | 1.255 to 1.393 | 1.255 to 1.392 |
| greatest compression | -1.022 dB (ss, 3.0 V, 125 C) | -1.016 dB (ss, 3.0 V, 125 C) |

The compression is negative at every point, so the fundamental never falls. The peak ratio misses 1.4 at 0.6x bias and -40 C at every corner, so row ota_lin_peak_ratio is pending. The trim never asks for 0.6x in the cold: the least Itune that any corner needs is 0.733x, where the study's lin run gives 1.44 (ff, 5.5 V, -40 C).

### Linear-range bench

Beside the peak ratio and the current limit, the bench prints the change of the fundamental, the flatness of gm and HD3. Each figure is the worst over the input common modes of 1.25, 1.5 and 1.75 V, and each is also printed per common mode (for example fundamental_db_cm1.5). gm(0) is the incremental gm at zero input, from a sweep of 4 mV either way in 1 mV steps. The peak current and both sines are taken about the input offset vos, a parameter of the bench that is 0 unless a later .param line sets it. gm(0) and the flatness always stay at zero input, because the demand on the cell is set by the section's nominal gm.

| figure | worst over the common modes | definition |
|---|---|---|
| peak_ratio | least | the smaller of i(vos + 0.8 V) - i(vos) and i(vos) - i(vos - 0.8 V), over gm(0) x 0.304 V |
| fundamental_db | greatest magnitude, with its sign | 20 log10 of the fundamental of i(vos + 0.304 V cos t) over gm(0) x 0.304 V, positive when the fundamental grows |
| flatness_pct | greatest | 100 max \|gm(v)/gm(0) - 1\| for \|v\| up to 0.1 V, from central differences on a 2 mV sweep that runs to 0.12 V |
| hd3_dbc | greatest | the third harmonic of i(vos + 0.29 V cos t) over its fundamental |
| iout_limit_ua | least | the numerator of the peak ratio, in uA |

Row ota_lin_compression bounds fundamental_db to 1 dB in either direction, and row ota_lin_flatness holds the flatness to 10 %. hd3_dbc is printed only.

The bench was run on the committed triplet cell (sized/ota_do.tcl at commit 86ec575) with the schematic netlists of ota_do and bias_tune, at nominal Itune, by `signoff sim signoff/biquad_hq.toml ota_lin --schematic --corner tt --at vdd=3.3 --at temp=27 --at bias=1` and the same at ff, 5.5 V, -40 C and at ss, 3.0 V, 125 C. The models were the kit's combined set ($PDK_ROOT/sky130A/libs.tech/combined), in ngspice 45 with one thread. The reference is a DC sweep of the same cell with its bias cell outside the project's tools, with the input common mode and the outputs at 1.5 V, the same model set and one thread. The reference gives HD3 at 0.304 V, so a scratch copy of the bench with its HD3 sine at 0.304 V was run as well, and no tool of the project repeats that run. The bench's figures in the table are those at 1.5 V.

| point | gm(0) (uS), reference / bench | fundamental (dB), reference / bench | gm(0.1 V)/gm(0) - 1 (reference) / flatness (bench) | HD3 at 0.304 V (dBc), reference / scratch | hd3_dbc at 0.29 V |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 46.8 / 46.76 | +1.74 / +1.745 | 17.7 % / 17.90 % | -29.5 / -29.49 | -29.05 |
| ff, 5.5 V, -40 C | 51.9 / 51.83 | +2.56 / +2.576 | 34.3 % / 34.61 % | -30.7 / -30.67 | -29.08 |
| ss, 3.0 V, 125 C | 39.8 / 39.77 | +1.07 / +1.073 | 8.4 % / 8.47 % | -31.0 / -31.03 | -31.11 |

The two agree. gm(0) is within 0.15 %, the fundamental within 0.02 dB and HD3 at 0.304 V within 0.03 dB. The flatness is above the deviation of gm(0.1 V) at every point, as it must be, since it is the greatest deviation over the whole window. Note that HD3 does not always fall with the amplitude in this cell, and at ff it is 1.6 dB higher at 0.29 V than at 0.304 V.

Over the three common modes the fundamental grows by 1.85 dB at tt, 2.74 dB at ff and 1.12 dB at ss, each the greatest at 1.75 V, and the flatness is 19.2 %, 37.3 % and 8.9 %. The committed cell therefore misses row ota_lin_compression at all three points and row ota_lin_flatness at tt and ff. The least peak ratio is 1.75, 1.58 and 2.06.

## Layout

layout/draw.tcl draws ota_do in Magic from the same dict, with the kit's own device generators, and writes build/layout/ota_do.mag, its GDS and lef/ota_do.lef. The floorplan follows the record's stage. The generator lays out a few candidate floorplans without drawing them and draws the smallest. Before drawing, it stops if any gate does not come out at the record's W and L, if two devices overlap or come closer than the diffusion spacing, or if two wells on different nets come closer than 2.0 um. The triplet cell is 96.02 um by 71.40 um in its LEF (6900 um2 in sign-off's figure) and holds six levels, bottom first. The log of each layout run (build/layout/ota_do.log) lists the levels that were chosen.

| level | devices, left to right |
|---|---|
| tails | dummy, MTAILA MTAILC MTAILB, dummy |
| narrow input | dummy, MAN1 MBP1 MBP2 MAN2, dummy |
| centre input | dummy, MCP1 MCN1 MCN2 MCP2, dummy |
| wide input | dummy, MAP1 MBN1 MBN2 MAP2, dummy, then the NMOS mirror MCNMD MNMD MNMO MCNMO |
| PMOS, lower | MCDP in its own well, MPDP MPOP MPRP MPRN MPON MPDN in the VDD well, MCDN in its own well |
| PMOS, upper | MCOP, MCRP, MCRN, MCON, each in its own well |

Each sub-pair of the triplet is one common-centroid strip with a dummy at each end, and each replica sits beside its parent in the same row. The PMOS mirror replicas are at the least diffusion spacing from their parents, and the cascode replicas 4.86 um away, which is the well spacing. Every level is closed in a tap ring contacted on all four sides, p+ to VSS for NMOS and n+ to VDD for the mirror's well. Each cascode's well has its own n+ ring, tied to the cascode's source by a short first-metal stub. The generator finds these islands from the netlist, where a PMOS bulk is not the level's supply. The ports are labelled in the top cell.

The extracted capacitance is 27.4 fF on dp, 27.0 fF on dn, 11.5 fF on nd and 20.7 fF on OUT. The cascode source nodes carry 49 to 54 fF each, of which about 33 to 39 fF is their well's capacitance to the substrate. With the wider tails the tail level is the widest, so the NMOS mirror now fits at the end of the wide input level, next to the PMOS levels, which keeps nd short. Each well encloses both routing channels of its level, because the channel heights are shared across a level, so the wells are larger than the devices need (272 and 302 um2). On the cell before the tails were widened, a scratch rerun of the sign-off decks with that well capacitance set to zero lowered the lag by only 0.03 degree at nominal bias and 0.04 degree at half the bias. It ran the decks as signoff wrote them, with the kit's combined models, in ngspice 45 with one thread, and no tool of the project repeats it. There are no substrate taps in the 2 um gaps between the PMOS wells, and latch-up rules were not checked.

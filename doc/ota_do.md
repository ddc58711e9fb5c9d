# ota_do, the double-output transconductor

ota_do is the symmetrical current-mirror OTA of the section, with a second pair of outputs. A linearised NMOS input stage works into two PMOS diodes. Each diode is copied 1:1 to an output branch, and side B is folded back by an NMOS mirror, so the main output delivers gm (INP - INN). A third PMOS on each diode, at the ratio 1/k1, gives the replica outputs OUTRP and OUTRN. Every branch that ends on an output, the replicas included, has a low-voltage cascode at L = 4 um. The cell has no bias of its own. Its tail gate NB and its cascode gates VCP and VCN come from the bias cell bias_tune, which makes them from Itune (see bias_tune, the bias cell of the section).

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input. The DC level of every signal node of the section is 1.5 V; 1.25 V to 1.75 V is the range that the signal swings over |
| OUT | output | main output, gm (INP - INN) |
| OUTRP, OUTRN | output | replica outputs, 1/k1 times the currents of sides A and B |
| NB | input | tail gate, the ITUNE line of the bias cell; 12 uA per side at Itune = 5 uA |
| VCP, VCN | input | PMOS and NMOS cascode gates from the bias cell |
| VDD, VSS | supply | 3.0 V to 5.5 V, ground |

## Input stage

The input stage is a multi-tanh doublet. Two pairs each put a wide device (W/L = 4 per half at L = 2 um) on one input and a narrow one (W/L = 0.375 per half at L = 8 um, about ten times weaker) on the other, the other way round in the second pair, so their tanh curves sit on either side of zero and their sum is nearly flat between them. Each pair has its own tail of 12 uA, so the diodes see 12 uA each at balance and the stage can steer up to 24 uA.

The doublet gives 37.8 uS at TT, 3.3 V, 27 C. Its gm follows the bias as Itune^0.63, so the trim reaches 1.00 MHz from 0.678x to 1.737x. At nominal bias its fundamental at 0.304 V peak stays within 0.65 dB of gm x 0.304 V and its gm within 4.3 % to 0.1 V at every row point after extraction. It replaces the triplet of the first study, whose gm rose 39 % at 0.2 V and whose fundamental grew by up to 2.7 dB, which a compression row bounded on one side only let through. The doublet was chosen by the second input-stage study (Input-stage study of ota_do), which found no candidate that meets every bar and names this one as the closest. Its fundamental still grows in the cold at low bias, and its offset at VOUT is over the study's bar (see Linear range).

## Sizes

The sizes are in sized/ota_do.tcl, which is the record of the second study's candidate d150_i12u0_w6_l2_t2u5 as the study tool wrote it. The netlist writer, the bench writers and the layout generator all read that dict. In the dict w is the finger width, so the SPICE width is w times nf. The input devices are split in halves (suffixes 1 and 2), so that each sub-pair can be drawn in common centroid.

| group | devices | device | L (um) | finger W (um) x nf | current |
|---|---|---|---|---|---|
| input | MAP1, MAP2, MBN1, MBN2 (wide) | nfet_g5v0d10v5 | 2 | 1.6 x 5, per half | 12 uA per pair at balance |
| input_narrow | MAN1, MAN2, MBP1, MBP2 | nfet_g5v0d10v5 | 8 | 1.5 x 2, per half | |
| tail | MTAILA, MTAILB | nfet_g5v0d10v5 | 4 | 10.44 x 6 | 12 uA each |
| mirror_p | MPDP, MPOP, MPDN, MPON, replicas MPRP, MPRN | pfet_g5v0d10v5 | 2 | 6 x 1 (replicas 6.355) | 12 uA |
| cascode_p | MCDP, MCOP, MCDN, MCON, replicas MCRP, MCRN, each with its bulk on its source | pfet_g5v0d10v5 | 4 | 7.825 x 4 (replicas 8.285) | 12 uA |
| mirror_n | MNMD, MNMO | nfet_g5v0d10v5 | 2 | 6 x 1 | 12 uA |
| cascode_n | MCNMD, MCNMO | nfet_g5v0d10v5 | 4 | 5.215 x 4 | 12 uA |

The mirrors are at L = 2 um because the DC error between a diode and its copy goes about as 1/L, and that error, through the replicas and OTA3's NMOS mirror, is most of the offset at VOUT. The replica trim is the first cell's 0.9998, and row ota_replica_ratio is met with it (1.0586 to 1.0608). sized/ota_sum.tcl holds OTA3 of the same candidate, a quarter of the cell without replicas, with its NMOS mirror at 9.925 x 2 / 4 um for its own side current and the 16.85 uA of the injected negative replicas. The section sizing takes it from there, and it is not drawn yet.

The diode paths of both mirrors are wide-swing cascodes: the cascode sits inside the diode loop, so the mirror devices of the diode and the output see nearly the same VDS.

## Cascode bias

The cascode gates come from the bias cell, where each is a stack of a copy of the cascode at its current density and a triode device whose drop is what the mirror gets across it. How that stack was sized is in the note of the bias cell.

Each PMOS cascode sits in a well of its own with its bulk on its source. Note that the output cascodes are at L = 4 um, not 2 um. In the kit's pfet_g5v0d10v5 the L = 2 um bin gives a much higher gds at 125 C, and the L = 3 um W = 4.5 um fingers fall between bins and give a bulk current of nearly 200 nS. These two were scratch runs whose model set was not recorded, and no tool of the project repeats them. At L = 4 um and 5.5 V the kit's model gives the cascode a drain-to-bulk current (the impact-ionisation current isub) that grows with VDS. With the bulk on VDD that current bypassed the cascode and was most of go at 5.5 V and cold (3.4 nA, or 10.8 of 15.8 nS, at half the bias, ff, -40 C). That split comes from a scratch operating point of the schematic before the bias cell (commit 39ed2e5), in signoff's deck of the OTA bench with its header of the kit's combined models, ngspice 45 and one thread. No tool of the project repeats it. With the bulk on the source the current returns through the cascode, which the mirror device feeds at a fixed current.

## Figures

The rows of signoff/biquad_hq.toml hold the OTA at tt, ss and ff, each at 3.0 and 5.5 V and at -40 and 125 C, with the bias cell in the bench and Itune at 0.5x, 1x and 2x of 5 uA. The AC bench of these rows (benches/ota_do_ac.sp) holds the inputs and the outputs OUT, OUTRP and OUTRN at 1.5 V. The table comes from `signoff run signoff/biquad_hq.toml` on commit c417e8f, after extraction (parasitics "c"), with the kit's combined models (sky130A/libs.tech/combined under $PDK_ROOT, with the corner's R and C files) and ngspice 45 with one thread. The lag is in degrees at 1 MHz.

| point | gm (uS) | gm/go at 0.5x | gm/go | gm/go at 2x | lag at 0.5x | lag | lag at 2x | replica ratio |
|---|---|---|---|---|---|---|---|---|
| tt, 3.0 V, -40 C | 45.00 | 4511 | 5904 | 5049 | 0.812 | 0.547 | 0.303 | 1.0591 |
| tt, 3.0 V, 125 C | 30.90 | 3766 | 3839 | 1267 | 1.274 | 0.996 | 0.803 | 1.0602 |
| tt, 5.5 V, -40 C | 44.69 | 5758 | 8133 | 8721 | 0.717 | 0.490 | 0.264 | 1.0591 |
| tt, 5.5 V, 125 C | 30.68 | 5557 | 7016 | 4627 | 1.175 | 0.952 | 0.788 | 1.0603 |
| ss, 3.0 V, -40 C | 47.00 | 4948 | 6356 | 5271 | 0.830 | 0.516 | 0.255 | 1.0596 |
| ss, 3.0 V, 125 C | 31.53 | 4066 | 3981 | 1075 | 1.287 | 0.973 | 0.738 | 1.0607 |
| ss, 5.5 V, -40 C | 46.75 | 6355 | 8854 | 9357 | 0.740 | 0.460 | 0.216 | 1.0596 |
| ss, 5.5 V, 125 C | 31.34 | 6049 | 7447 | 4444 | 1.190 | 0.928 | 0.722 | 1.0608 |
| ff, 3.0 V, -40 C | 42.75 | 4098 | 5478 | 4836 | 0.771 | 0.563 | 0.347 | 1.0586 |
| ff, 3.0 V, 125 C | 30.17 | 3493 | 3693 | 1423 | 1.254 | 1.012 | 0.858 | 1.0598 |
| ff, 5.5 V, -40 C | 42.39 | 5201 | 7464 | 8146 | 0.671 | 0.503 | 0.309 | 1.0586 |
| ff, 5.5 V, 125 C | 29.92 | 5114 | 6605 | 4722 | 1.153 | 0.972 | 0.843 | 1.0599 |

At 1.5 V gm/go is met at every point and bias, least at 3.0 V and 125 C (3493 at half the bias, 3693 at nominal bias and 1075 at twice the bias). With the inputs and outputs at 1.75 V and twice the bias, gm/go fails row ota_gain_high_bias at 3.0 V and 125 C, because the PMOS output cascodes MCOP, MCRP and MCRN leave saturation (see Over the tuning range). Row ota_lag misses at one point, ff, 3.0 V, 125 C, by 0.0125 degree, and tt, 3.0 V, 125 C sits at 0.996 degree. The 2 um mirrors cost this lag: the same doublet with 5/1 um mirrors lags under 0.3 degree on the schematic, but its offset at VOUT is near 104 mV at one sigma. At half the bias the lag passes 1 degree at every 125 C point (stretch row ota_lag_low_bias, up to 1.287 degree), since the nondominant poles follow gm down. Row ota_lag is pending with this figure. The section's pre-distortion of C2/C1 and 1/k1 is made at the trimmed bias from the section's own schematic, so it corrects what lag remains at TT.

## The gm window

Row ota_gm holds gm at nominal bias inside a window from which the trim can still reach f0d = 1.00 MHz. The window is derived from the typical gm that the second input-stage study gives the chosen cell, 37.83 uS at TT, 3.3 V, 27 C, on the assumption that C1 and C2 will be sized for it. f0d goes as gm/C, so a gm that the trim range can bring back satisfies

    gm_typical (C_high/C_nominal) / s(2)  <=  gm  <=  gm_typical (C_low/C_nominal) / s(0.5)

where s(r) is gm at r times the nominal bias over gm at nominal bias. The study measured s(2) = 1.5052 and s(0.5) = 0.6332 at TT, 3.3 V, 27 C, and a 20 um x 20 um cap_mim_m3_1 unit of 812.04 fF at tt, 913.99 fF with high capacitance and 715.92 fF with low capacitance (ratios 1.1256 and 0.8816), in its run at commit c978422. The window is then 28.29 to 52.68 uS, centred on 40.49 uS with a half width of 0.301 of its centre, narrower than the 0.347 of the triplet's row (32 to 66 uS). The row holds 28.3 to 52.6 uS. After extraction gm runs from 29.9 to 47.0 uS over the 12 points.

## Over the tuning range

The PMOS triode top of the bias cell sits at 2.5 times under the W/L of the 6/2 um mirror, per unit current. At 3 the study's same candidate kept gm/go at 2x at only 315 on the schematic, because the drop of the triode top grows faster with the current than the mirror's saturation voltage and leaves the output cascodes too little. At 2.5 gm/go holds at half the bias and at twice the bias with the inputs and outputs at 1.5 V, as the table in Figures shows. The needed Itune runs from 0.678x (ff, 3.0 V, -40 C) to 1.737x (ss, 5.5 V, 125 C) in the study.

The saturation survey (Saturation survey of ota_do and bias_tune) checks every device of both cells on the schematic at the 12 points, at 0.5x, 1x and 2x and at input common modes of 1.25, 1.5 and 1.75 V. Every device is saturated at 0.5x and 1x. At twice the bias six devices are short: the PMOS output cascodes MCOP, MCRP and MCRN with the outputs at 1.75 V (by up to 113 mV at ss, 3.0 V, 125 C), the NMOS diode cascode MCNMD at an input common mode of 1.25 V (48 mV at ss, 5.5 V, 125 C) and the tails (8 mV at ss, 3.0 V, -40 C). A drain sweep of MCOP at its worst point puts its knee within 2 mV of its drain voltage, so the survey's margin from the model's vdsat is pessimistic for these cascodes, but they are not saturated branches. The doublet has no centre tail, so the short centre tail of the triplet is gone.

## Linear range

The linear-range bench (benches/ota_do_lin.sp, see Linear-range bench below) steps the input common mode over 1.25, 1.5 and 1.75 V with the outputs held there. Row ota_lin_peak_ratio holds the peak ratio at 1.4 or more, row ota_lin_compression the change of the fundamental at 0.304 V peak within 1 dB either way and row ota_lin_flatness the flatness of gm to 0.1 V at 10 % or less, each at the 12 points at nominal bias and at 0.6x bias. The figures below come from the sign-off run on commit c417e8f, after extraction.

| figure | nominal bias | 0.6x bias |
|---|---|---|
| least peak ratio | 1.625 (ss, 3.0 V, -40 C) | 1.443 (ss, 3.0 V, -40 C) |
| change of the fundamental | -0.27 to +0.65 dB | -0.03 to +1.571 dB |
| flatness | 4.32 % at most | 11.85 % at most |

At nominal bias every row is met. At 0.6x bias and -40 C the fundamental grows by more than 1 dB at ff (+1.571 dB at 5.5 V, +1.377 dB at 3.0 V) and at tt, 5.5 V (+1.084 dB), and the flatness is 11.85 % at ff, 5.5 V, so rows ota_lin_compression and ota_lin_flatness are pending. The doublet's two curves move apart in the cold at low current, as the plan's own schematic runs found: the threshold of the 8 um narrow devices drifts against that of the 2 um wide ones, most at ff, -40 C, and gm per current rises in the cold at low current. A wider narrow device reduces the growth but costs peak ratio (with 1.6 and 1.73 um narrow fingers the peak ratio fell to 1.373 and 1.274 at 0.6x, ss, 3.0 V, -40 C, in scratch runs of `signoff sim signoff/biquad_hq.toml ota_lin --schematic` on those records with the kit's combined models, which no tool of the project repeats). The trim asks for no less than 0.678x at any corner, where the study gives +1.21 dB at ff, 5.5 V, -40 C.

The input-stage study also runs the bench about plus and minus the cell's one-sigma offset at OTA3's input (65.6 mV), where the peak ratio stays at 1.414 or more and the fundamental grows by up to 1.22 dB. The offset at VOUT of a section of three such OTAs is 60.3 mV at one sigma, against the study's bar of 45 mV.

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

The bench was run on the triplet cell committed before the second study (sized/ota_do.tcl at commit 86ec575) with the schematic netlists of ota_do and bias_tune, at nominal Itune, by `signoff sim signoff/biquad_hq.toml ota_lin --schematic --corner tt --at vdd=3.3 --at temp=27 --at bias=1` and the same at ff, 5.5 V, -40 C and at ss, 3.0 V, 125 C. The models were the kit's combined set ($PDK_ROOT/sky130A/libs.tech/combined), in ngspice 45 with one thread. The reference is a DC sweep of the same cell with its bias cell outside the project's tools, with the input common mode and the outputs at 1.5 V, the same model set and one thread. The reference gives HD3 at 0.304 V, so a scratch copy of the bench with its HD3 sine at 0.304 V was run as well, and no tool of the project repeats that run. The bench's figures in the table are those at 1.5 V.

| point | gm(0) (uS), reference / bench | fundamental (dB), reference / bench | gm(0.1 V)/gm(0) - 1 (reference) / flatness (bench) | HD3 at 0.304 V (dBc), reference / scratch | hd3_dbc at 0.29 V |
|---|---|---|---|---|---|
| tt, 3.3 V, 27 C | 46.8 / 46.76 | +1.74 / +1.745 | 17.7 % / 17.90 % | -29.5 / -29.49 | -29.05 |
| ff, 5.5 V, -40 C | 51.9 / 51.83 | +2.56 / +2.576 | 34.3 % / 34.61 % | -30.7 / -30.67 | -29.08 |
| ss, 3.0 V, 125 C | 39.8 / 39.77 | +1.07 / +1.073 | 8.4 % / 8.47 % | -31.0 / -31.03 | -31.11 |

The two agree. gm(0) is within 0.15 %, the fundamental within 0.02 dB and HD3 at 0.304 V within 0.03 dB. The flatness is above the deviation of gm(0.1 V) at every point, as it must be, since it is the greatest deviation over the whole window. Note that HD3 does not always fall with the amplitude in this cell, and at ff it is 1.6 dB higher at 0.29 V than at 0.304 V.

Over the three common modes the fundamental grows by 1.85 dB at tt, 2.74 dB at ff and 1.12 dB at ss, each the greatest at 1.75 V, and the flatness is 19.2 %, 37.3 % and 8.9 %. The triplet cell therefore missed row ota_lin_compression at all three points and row ota_lin_flatness at tt and ff. The least peak ratio is 1.75, 1.58 and 2.06.

## Layout

layout/draw.tcl draws ota_do in Magic from the same dict, with the kit's own device generators, and writes build/layout/ota_do.mag, its GDS and lef/ota_do.lef. The floorplan follows the record's stage. The generator lays out a few candidate floorplans without drawing them and draws the smallest. Before drawing, it stops if any gate does not come out at the record's W and L, if two devices overlap or come closer than the diffusion spacing, or if two wells on different nets come closer than 2.0 um. The doublet cell is 104.86 um by 59.68 um in its LEF (6300 um2 in sign-off's figure on commit c417e8f) and holds four levels, bottom first. The log of each layout run (build/layout/ota_do.log) lists the levels that were chosen.

| level | devices, left to right |
|---|---|
| tails | dummy, MTAILA MTAILB, dummy, then the NMOS mirror MCNMD MNMD MNMO MCNMO |
| narrow input | dummy, MAN1 MBP1 MBP2 MAN2, dummy |
| wide input | dummy, MAP1 MBN1 MBN2 MAP2, dummy |
| PMOS, lower | MCDP in its own well, MPDP MPOP MPRP MPRN MPON MPDN in the VDD well, MCDN in its own well |
| PMOS, upper | MCOP, MCRP, MCRN, MCON, each in its own well |

Each sub-pair of the doublet is one common-centroid strip with a dummy at each end, and each replica sits beside its parent in the same row. Every level is closed in a tap ring contacted on all four sides, p+ to VSS for NMOS and n+ to VDD for the mirror's well. Each cascode's well has its own n+ ring, tied to the cascode's source by a short first-metal stub. The ports are labelled in the top cell. drc, lvs and pex of sign-off pass on this layout. The extracted node capacitances of the doublet cell were not broken down, and there are no substrate taps in the 2 um gaps between the PMOS wells, and latch-up rules were not checked.

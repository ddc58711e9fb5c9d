# ota_do, the double-output transconductor

ota_do is the symmetrical current-mirror OTA of the section, with a second pair of outputs. A linearised NMOS input stage works into two PMOS diodes. Each diode is copied 1:1 to an output branch, and side B is folded back by an NMOS mirror, so the main output delivers gm (INP - INN). A third PMOS on each diode, at the ratio 1/k1, gives the replica outputs OUTRP and OUTRN. Every branch that ends on an output, the replicas included, has a low-voltage cascode at L = 4 um. The tails are mirrored from the IBIAS input, and for now the cell makes its own cascode biases. The bias cell of the section will take them over.

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, common mode 1.25 V to 1.75 V |
| OUT | output | main output, gm (INP - INN) |
| OUTRP, OUTRN | output | replica outputs, 1/k1 times the currents of sides A and B |
| IBIAS | input | bias current into an NMOS diode, 12 uA nominal |
| VDD, VSS | supply | 3.0 V to 5.5 V, ground |

## Input stage

The input stage is a multi-tanh triplet. Two offset pairs each put a wide device (L = 2 um) on one input and a narrow one (L = 8 um) on the other, the other way round in the second pair, so their tanh curves sit on either side of zero. A third, balanced pair of small W/L at the centre fills the dip between them. The outer tails each carry 0.8 of the current per side and the centre tail 0.4, so the diodes see 12 uA each at balance and the stage can steer up to 24 uA.

A plain pair at this current would give about 190 uS and hold its gm only to about 40 mV. The triplet gives 45 uS at TT, 3.3 V, 27 C and delivers 1.44 times gm x 0.304 V at the trimmed bias of the cold fast corner, which is what OTA3 needs in the section. Its gm follows the bias as Itune^0.72, so the trim still reaches 1.00 MHz at every corner. The fundamental at 0.304 V peak is 0.6 to 2.3 dB larger than gm x 0.304 V, because gm rises a little off centre. This expansion is not bounded by any row. How the stage was chosen is described in the input-stage study (Input-stage study of ota_do).

## Sizes

The sizes are in sized/ota_do.tcl, which is the record of the study's candidate triplet_i12u0_w5 with the replica trim set on the OTA bench. The netlist writer, the bench writers and the layout generator all read that dict. In the dict w is the finger width, so the SPICE width is w times nf. The input devices are split in halves (suffixes 1 and 2), so that each sub-pair can be drawn in common centroid.

| group | devices | device | L (um) | finger W (um) x nf | current |
|---|---|---|---|---|---|
| input | MAP1, MAP2, MBN1, MBN2 (wide) | nfet_g5v0d10v5 | 2 | 5.87 x 5, per half | 9.6 uA per pair at balance |
| input_narrow | MAN1, MAN2, MBP1, MBP2 | nfet_g5v0d10v5 | 8 | 3.26 x 2, per half | |
| input_centre | MCP1, MCP2, MCN1, MCN2 | nfet_g5v0d10v5 | 8 | 2.61 x 1, per half | 2.4 uA per side |
| tail | MTAILA, MTAILB | nfet_g5v0d10v5 | 4 | 8.35 x 2 | 9.6 uA each |
| tail_centre | MTAILC | nfet_g5v0d10v5 | 4 | 4.175 x 2 | 4.8 uA |
| bias_n | MBD (diode) | nfet_g5v0d10v5 | 4 | 10.435 x 2 | 12 uA |
| bias_c | MBCP, MBPB | nfet_g5v0d10v5 | 4 | 5.215 x 1 | 3 uA each |
| bias_p | MPPB (diode), MPCN | pfet_g5v0d10v5 | 4 | 5.215 x 1 | 3 uA each |
| vcp_top, vcp_diode | MPCT, MPCB | pfet_g5v0d10v5 | 4, 4 | 1 x 1, 7.825 x 1 | 3 uA |
| vcn_top, vcn_diode | MNCT, MNCB | nfet_g5v0d10v5 | 6.4, 4 | 1 x 1, 5.215 x 1 | 3 uA |
| mirror_p | MPDP, MPOP, MPDN, MPON, replicas MPRP, MPRN | pfet_g5v0d10v5 | 1 | 5 x 1 (replicas 5.295) | 12 uA |
| cascode_p | MCDP, MCOP, MCDN, MCON, replicas MCRP, MCRN | pfet_g5v0d10v5 | 4 | 7.825 x 4 (replicas 8.285) | 12 uA |
| mirror_n | MNMD, MNMO | nfet_g5v0d10v5 | 1 | 5 x 1 | 12 uA |
| cascode_n | MCNMD, MCNMO | nfet_g5v0d10v5 | 4 | 5.215 x 4 | 12 uA |

The diode paths of both mirrors are wide-swing cascodes: the cascode sits inside the diode loop, so the mirror devices of the diode and the output see nearly the same VDS.

## Cascode bias

Each cascode bias is a stack of two devices on one gate, fed with a quarter of IBIAS. The lower device (MPCB, MNCB) copies the cascode at its own current density, so it sits at the cascode's VGS with the same body effect. The upper device (MPCT, MNCT) works in triode at a fifth (PMOS) or an eighth (NMOS) of the mirror's W/L for its current, and its drop is what the mirror gets across it. Both scale with the overdrive, so the bias follows the current. The old single diodes (a W/L = 1/8 PMOS) needed 2.7 V at twice the bias, 3.0 V and 125 C (design review R13).

The stack still trades one end of the bias range against the other. A larger PMOS ratio gives the mirror more drain voltage at half the bias and cold, but the output cascode then runs out of headroom at twice the bias, 3.0 V and 125 C. The NMOS side has headroom to spare at 3.0 V, so it gets the larger ratio. The bias cell of the section will replace these branches.

Note that the output cascodes are at L = 4 um, not 2 um. In the kit's pfet_g5v0d10v5 the L = 2 um bin gives a much higher gds at 125 C, and the L = 3 um W = 4.5 um fingers fall between bins and give a bulk current of nearly 200 nS. At L = 4 um and 5.5 V the kit's model gives the cascode a drain-to-bulk current that grows with VDS at about 1.1 nS per uA of drain current. That is most of go at 5.5 V and cold, and it is why gm/go is lowest at 5.5 V.

## Figures

The rows of signoff/biquad_hq.toml hold the OTA at tt, ss and ff, each at 3.0 and 5.5 V and at -40 and 125 C. Every run below uses the kit's combined models (sky130A/libs.tech/combined under $PDK_ROOT, with the corner's R and C files), ngspice 45 in HSPICE compatibility mode with one thread, through signoff.

On the schematic (`signoff sim signoff/biquad_hq.toml ota --schematic`, on the tree committed with this record):

| point | gm (uS) | gm/go | lag at 1 MHz (degree) | replica ratio |
|---|---|---|---|---|
| tt, 3.0 V, -40 C | 52.06 | 5637 | 0.475 | 1.0584 |
| tt, 5.5 V, -40 C | 52.43 | 2728 | 0.417 | 1.0581 |
| tt, 3.0 V, 125 C | 37.39 | 3685 | 0.833 | 1.0593 |
| tt, 5.5 V, 125 C | 37.57 | 3456 | 0.785 | 1.0593 |
| ss, 3.0 V, -40 C | 54.52 | 6277 | 0.485 | 1.0589 |
| ss, 5.5 V, -40 C | 54.89 | 3001 | 0.427 | 1.0587 |
| ss, 3.0 V, 125 C | 38.19 | 3931 | 0.825 | 1.0599 |
| ss, 5.5 V, 125 C | 38.37 | 3767 | 0.772 | 1.0599 |
| ff, 3.0 V, -40 C | 49.67 | 5062 | 0.465 | 1.0578 |
| ff, 5.5 V, -40 C | 50.03 | 2482 | 0.406 | 1.0575 |
| ff, 3.0 V, 125 C | 36.58 | 3451 | 0.848 | 1.0587 |
| ff, 5.5 V, 125 C | 36.75 | 3177 | 0.802 | 1.0586 |

After extraction (`signoff run signoff/biquad_hq.toml`, parasitics "c", on the same tree) every OTA row is met at the 12 points. The lag rises by about 0.1 degree over the schematic and is the row with the least margin.

| point | gm (uS) | gm/go | lag at 1 MHz (degree) | replica ratio |
|---|---|---|---|---|
| tt, 3.0 V, -40 C | 52.06 | 5641 | 0.557 | 1.0593 |
| tt, 5.5 V, -40 C | 52.42 | 2729 | 0.488 | 1.0590 |
| tt, 3.0 V, 125 C | 37.39 | 3687 | 0.939 | 1.0603 |
| tt, 5.5 V, 125 C | 37.56 | 3458 | 0.876 | 1.0602 |
| ss, 3.0 V, -40 C | 54.49 | 6326 | 0.580 | 1.0599 |
| ss, 5.5 V, -40 C | 54.87 | 3021 | 0.510 | 1.0596 |
| ss, 3.0 V, 125 C | 38.18 | 3947 | 0.941 | 1.0609 |
| ss, 5.5 V, 125 C | 38.36 | 3788 | 0.872 | 1.0609 |
| ff, 3.0 V, -40 C | 49.69 | 5029 | 0.535 | 1.0588 |
| ff, 5.5 V, -40 C | 50.04 | 2469 | 0.467 | 1.0584 |
| ff, 3.0 V, 125 C | 36.59 | 3439 | 0.945 | 1.0596 |
| ff, 5.5 V, 125 C | 36.76 | 3163 | 0.886 | 1.0596 |

The replica finger is drawn 5.30 um wide, because the kit's generator draws each device from its centre and rounds a width that ends in 5 nm up by 5 nm. The schematic's 5.295 um and the drawn 5.30 um are well inside LVS's 1 %, and the extracted ratio sits 0.0045 under the top of the row.

## The gm window

Row ota_gm holds gm at nominal bias inside a window from which the trim can still reach f0d = 1.00 MHz. The section's C1 and C2 are sized for the typical gm, 45.0 uS at TT, 3.3 V, 27 C, which gives C1 = 7.81 pF and C2 = 6.57 pF for pole pair A. f0d goes as gm/C, so a gm that the trim range can bring back satisfies

    gm_typical (C_high/C_nominal) / s(2)  <=  gm  <=  gm_typical (C_low/C_nominal) / s(0.5)

where s(r) is gm at r times the nominal bias over gm at nominal bias. The input-stage study measured s(2) = 1.608 and s(0.5) = 0.596 at TT, 3.3 V, 27 C, and a 20 um x 20 um cap_mim_m3_1 unit of 812.0 fF at tt, 914.0 fF with high capacitance and 715.9 fF with low capacitance (ratios 1.1256 and 0.8816). The window is then 31.5 to 66.6 uS, centred on 49.0 uS with a half width of 0.358 of its centre. The row that it replaces (96 to 200 uS, derived the same way for the plain pair) had a half width of 0.351 of its centre, so the new row is narrowed to 32 to 66 uS (0.347 of its centre of 49 uS). The schematic gives 36.6 to 54.9 uS over the 12 points.

## Over the tuning range

The bias sweep of the input-stage study (schematic, same model set, Itune from 0.5x to 2x) gives the cell's behaviour over the trim range. gm/go is at least 1177 at twice the bias (ss, 3.0 V, 125 C) and at least 1876 at half the bias (ff, 5.5 V, -40 C, the only one of the 24 points under 2000). Rows ota_gain_low_bias (at least 2000 at 0.5x) and ota_gain_high_bias (at least 1000 at 2x) hold these after extraction. A `signoff run signoff/biquad_hq.toml` on the tree of the commit that added them gave 1865 at 0.5x (ff, 5.5 V, -40 C, 1 of 12 points under 2000, so the row is pending) and at least 1172 at 2x (ss, 3.0 V, 125 C). The needed Itune runs from 0.733x (ff, 5.5 V, -40 C) to 1.525x (ss, 3.0 V, 125 C). The lag at 1 MHz is at most 0.85 degree at nominal bias on the schematic.

At an input common mode of 1.25 V the centre tail MTAILC sits 35 to 45 mV under its saturation voltage at ss, 3.0 V, at both temperature ends, and 120 to 180 mV under it at twice the bias. It still carries most of its current, so gm and the linear range move little, but it is not a saturated branch. The centre pair's small W/L (0.65 per side at 4.8 uA) sets its VGS, and a larger W/L gives the centre pair more of the gm and costs peak ratio (about 1.23 instead of 1.44 at 4/4 um). The NMOS cascode MCNMD is 26 mV short of saturation at ff, 3.0 V, 125 C and twice the bias. These runs were made with the scratch operating-point deck of the study's bias sweep (vds - vdsat of every device from the op) and are not repeated by a tool of the project.

## Linear range

The linear-range bench (benches/ota_do_lin.sp) steps the input common mode over 1.25, 1.5 and 1.75 V with the outputs held there. At each step it takes gm at zero from a 1 mV sweep, the output current at 0.8 V differential drive in the weaker direction, and the fundamental of the output current for a 0.304 V peak sine from a DC sweep of the sine's phase (128 points). It prints the least peak ratio (that current over gm x 0.304 V) and the greatest compression (20 log10 of gm x 0.304 V over the fundamental, positive when the fundamental falls). The bench's own tests check both against hand values of a tanh stand-in, the worst common mode from either end, and that a bias parameter reaches the cell.

Rows ota_lin_peak_ratio (at least 1.4) and ota_lin_compression (at most 1 dB) hold them at the 12 points at nominal bias and at 0.6x bias. On the schematic (`signoff sim signoff/biquad_hq.toml ota_lin --schematic`) the compression is at most -1.05 dB, so the fundamental never falls. The peak ratio is at least 1.41 at nominal bias (ss, 3.0 V, -40 C), but at 0.6x bias and -40 C it is only 1.23 to 1.37 at every corner. After extraction the figures move by under 0.01 (least 1.402 at nominal bias, 1.230 at 0.6x, and the compression at most -1.05 dB), so row ota_lin_peak_ratio is pending. The trim never asks for 0.6x in the cold: the least Itune that any corner needs is 0.733x, where the study's lin run gives 1.44 (ff, 5.5 V, -40 C).

## Layout

layout/draw.tcl draws ota_do in Magic from the same dict, with the kit's own device generators, and writes build/layout/ota_do.mag, its GDS and lef/ota_do.lef. The floorplan follows the record's stage. The generator lays out a few candidate floorplans without drawing them and draws the smallest. Before drawing, it stops if any gate does not come out at the record's W and L, or if two devices overlap or come closer than the diffusion spacing. The triplet cell is 89.03 um by 74.01 um (6606 um2) and holds six levels, bottom first:

| level | devices, left to right |
|---|---|
| tails | dummy, MTAILA MBD MTAILB MTAILC, dummy, then the NMOS mirror MCNMD MNMD MNMO MCNMO |
| narrow input | dummy, MAN1 MBP1 MBP2 MAN2, dummy |
| centre input | dummy, MCP1 MCN1 MCN2 MCP2, dummy, then MBCP MBPB and MNCT MNCB |
| wide input | dummy, MAP1 MBN1 MBN2 MAP2, dummy |
| PMOS, lower | MCDP MPDP MPOP MPRP MPRN MPON MPDN MCDN, then MPPB MPCN MPCT MPCB |
| PMOS, upper | MCOP MCRP MCRN MCON |

Each sub-pair of the triplet is one common-centroid strip with a dummy at each end, and each replica sits beside its parent in the same row, at the least diffusion spacing, since their fingers differ in width. Every level is closed in a tap ring contacted on all four sides, p+ to VSS for NMOS and n+ to VDD for PMOS. The ports are labelled in the top cell. The extracted wiring is 27.7 fF on dp, 26.5 fF on dn, 15.1 fF on nd and 26.7 fF on OUT. nd runs from the tail level up through the three input levels. A floorplan with the NMOS mirror on the top input level is 2.7 % larger, cuts nd to 11.7 fF and lowers the worst lag by only about 0.02 degree, so the smaller one was kept.

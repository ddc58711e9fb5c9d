# bias_tune, the bias cell of the section

bias_tune takes the tuning current Itune and makes every bias of the section's transconductors from it. Itune enters ITUNE into an NMOS diode at L = 4 um, drawn as two devices of three 4.35 um fingers at the current density of ota_do's tails. That diode's gate line is the tail gate NB of every OTA. Each of the two tails of ota_do's doublet (10.44 x 6 / 4 um) is 2.4 times the diode's width, so it runs at 2.4 Itune, which is ota_do's current per side (12 uA at the nominal 5 uA). Three more devices like the diode's each mirror Itune/2 into a branch that makes one cascode bias, so every current in the cell and in the OTAs follows Itune over the whole trim range of 0.5x to 2x. No branch feeds another through a loop, so the cell has no state without current and needs no start-up circuit.

| port | direction | description |
|---|---|---|
| ITUNE | input | tuning current, 5 uA nominal, 2.5 to 10 uA; also the tail gate line of every OTA |
| VCP | output | gate of every PMOS cascode |
| VCN | output | gate of every NMOS cascode |
| VDD, VSS | supply | 3.0 V to 5.5 V, ground |

## Branches

| branch | devices | current |
|---|---|---|
| Itune diode | MNI1, MNI2 | Itune |
| PMOS cascode bias | sink MNP, triode top MPCT, cascode copy MPCB | Itune/2 |
| PMOS mirror for VCN | sink MNB into the diode MPPB | Itune/2 |
| NMOS cascode bias | MPCN (mirrors MPPB), cascode copy MNCB, triode bottom MNCT | Itune/2 |

The cell draws 1.5 Itune from VDD, 7.5 uA at nominal Itune, against the plan's 20 uA budget for the bias cell.

Each cascode bias is a stack of two devices on one gate. The copy (MPCB, MNCB) runs at the current density of the cascodes it serves, so it sits at their VGS. The other device (MPCT, MNCT) works in triode. Scaled to its own current, its W/L is 2.5 times (PMOS) and 6 times (NMOS) less than that of the mirror under the cascode, and its drop is what that mirror gets across it. The drop scales with the overdrive, so the mirror keeps about the same margin as Itune moves. ota_do's mirrors are 6/2 um on both sides, so the NMOS bottom at a sixth comes out at L = 9.6 um.

The sizes are in sized/bias_tune.tcl, read by the netlist writer and the layout generator. They are those of candidate d150_i12u0_w6_l2_t2u5 of the second input-stage study (Input-stage study of ota_do, section Closest candidate), which also gave ota_do its sizes.

| group | devices | device | L (um) | finger W (um) x nf |
|---|---|---|---|---|
| mirror_in | MNI1, MNI2, MNP, MNB | nfet_g5v0d10v5 | 4 | 4.35 x 3 |
| bias_p | MPPB, MPCN | pfet_g5v0d10v5 | 4 | 5.215 x 1 |
| vcp_top | MPCT | pfet_g5v0d10v5 | 4 | 1 x 1 |
| vcp_diode | MPCB | pfet_g5v0d10v5 | 4 | 6.52 x 1 |
| vcn_top | MNCT | nfet_g5v0d10v5 | 9.6 | 1 x 1 |
| vcn_diode | MNCB | nfet_g5v0d10v5 | 4 | 4.345 x 1 |

The record of OTA3, sized/ota_sum.tcl, takes its tails from the same NB line at a quarter of ota_do's current. That cell is not drawn yet.

## Why the PMOS cascodes have their bulk on their source

With ota_do's old cascode bias, gm/go at half the bias was 1876 at ff, 5.5 V, -40 C on the schematic, under the 2000 of row ota_gain_low_bias. An operating point of the schematic at that point splits go into its parts. The cascoded PMOS output gives about 4.2 nS and the NMOS output about 0.8 nS, but the measured go was 15.8 nS. The rest, 10.8 nS, is the drain-to-bulk current of the PMOS cascode MCOP (impact ionisation in the kit's model, 3.4 nA at 3.7 V across it), which falls by 3.2 % for each 10 mV less across the cascode. That current leaves through the n-well to VDD and bypasses the cascode, so no cascode bias can shield it. It hardly changes with the bias current (3.4 nA at 0.5x, 3.5 nA at 1x), so it weighs most where gm is least. The 4.2 and 0.8 nS are the cascode estimate gds1 gds2/(gm + gmbs) at the operating point, and the 10.8 nS is what is left of the measured go. The slope of isub over a 10 mV sweep of the output gives 11.0 nS directly. These figures come from a scratch operating point and DC sweep of the schematic before the bias cell (commit 39ed2e5), in signoff's deck of the OTA bench with its header of the kit's combined models, in ngspice 45 with one thread. No tool of the project repeats them.

With the bulk of each PMOS cascode on its own source, the same current returns into the source node, which the mirror device feeds at a fixed current, so it no longer reaches the output. Each cascode then needs a well of its own. The copy MPCB in the bias cell has its bulk on its source as well, so that it keeps the cascodes' VGS.

## The PMOS triode top

The factor of the PMOS top sets how the room between VDD and the output is shared between the PMOS mirror and its output cascode. At 3.0 V and twice the bias the cascode needs the mirror's drop to stay small, while at 5.5 V every extra volt on the mirror helps. The earlier cell used a factor of 3.5 with 5/1 um mirrors. With the 6/2 um mirrors that factor leaves the output cascodes out of saturation at twice the bias, and the second input-stage study compared 3 with 2.5. At 3 (candidate d150_i12u0_w6_l2_t3) gm/go at twice the bias was 315, against 1077 at 2.5, and 2.5 still held 3463 at half the bias. After extraction the sign-off run on commit c417e8f gives a least gm/go of 3493 at half the bias and 1075 at twice the bias (ss, 3.0 V, 125 C).

## Saturation

The saturation survey (Saturation survey of bias_tune and ota_do), run on the schematic netlists of commit 7129b48, finds every judged device of bias_tune in saturation at every point. The least margin in the cell is 299 mV, on MPCN at ss, 3.0 V, 125 C and twice the bias. The triode devices MPCT and MNCT are not judged.

ota_do's doublet has no centre pair and no centre tail. Six of its devices are short of saturation, all at twice the bias only:

| devices | condition | least margin (mV) | at |
|---|---|---|---|
| MCOP, MCRP, MCRN (PMOS output cascodes) | outputs at 1.75 V | -112.8 | ss, 3.0 V, 125 C |
| MCNMD (NMOS diode cascode) | inputs at 1.25 V | -47.5 | ss, 5.5 V, 125 C |
| MTAILA, MTAILB (tails) | inputs at 1.25 V | -8.2 | ss, 3.0 V, -40 C |

The survey's margin comes from BSIM4's vdsat, which is pessimistic for the L = 4 um PMOS cascodes in moderate inversion. A drain sweep of MCOP at its worst point puts the knee 1.8 mV above its vds, against the survey's margin of -112.8 mV. Both the survey's result (test survey-6.1) and the disagreement of the cross-check (test survey-5.0) are listed misses, and pending row elk:size:section:saturation holds the item.

## Start-up

The start-up bench (benches/bias_tune_start.sp) ramps both supplies from 0 over 10 us with Itune applied from the start. It compares the supply currents of both cells and the two replica outputs of ota_do, 1 us after the end of the ramp, with their DC values from an operating point at the same supply. Row bias_startup holds the worst difference within 2 % at 0.5x, 1x and 2x Itune. A transient of the schematic read at the very end of the ramp, made while the cell was sized (with the narrower tails), showed the currents up to 1.8 % off at ff, 5.5 V, -40 C. That is the charging current of the ramp itself (0.55 V/us at 5.5 V) and not a start-up fault, so the bench waits 1 us.

## Figures

Rows bias_cell_current, bias_cell_ratio, bias_side_ratio and bias_startup hold the cell at tt, ss and ff, at 3.0 and 5.5 V and at -40 and 125 C, with the inputs and the outputs OUT, OUTRP and OUTRN of ota_do at 1.5 V, the section's DC level (benches/bias_tune_dc.sp and benches/bias_tune_start.sp). The table comes from `signoff run signoff/biquad_hq.toml` on commit c417e8f, after extraction (parasitics "c"), with the kit's combined models and ngspice 45 with one thread. The cell ratio is the cell's supply current over Itune (1.5 by design), and the side ratio is ota_do's current per side over Itune (2.4 by design), read at its replica outputs.

| point | cell current (uA) | cell ratio at 0.5x, 1x, 2x | side ratio at 0.5x, 1x, 2x | start-up error (%) at 0.5x, 1x, 2x |
|---|---|---|---|---|
| tt, 3.0 V, -40 C | 7.54 | 1.515, 1.508, 1.500 | 2.514, 2.497, 2.465 | 0.00019, 0.00019, 0.00030 |
| tt, 5.5 V, -40 C | 7.89 | 1.602, 1.579, 1.558 | 2.537, 2.513, 2.476 | 0.00022, 0.00043, 0.00026 |
| tt, 3.0 V, 125 C | 7.56 | 1.521, 1.513, 1.500 | 2.491, 2.481, 2.453 | 0.00011, 0.00033, 0.00021 |
| tt, 5.5 V, 125 C | 7.91 | 1.606, 1.581, 1.557 | 2.514, 2.496, 2.463 | 0.00009, 0.00035, 0.00016 |
| ss, 3.0 V, -40 C | 7.53 | 1.513, 1.506, 1.498 | 2.573, 2.546, 2.499 | 0.00011, 0.00028, 0.00014 |
| ss, 5.5 V, -40 C | 7.88 | 1.597, 1.575, 1.555 | 2.595, 2.561, 2.510 | 0.00013, 0.00008, 0.00025 |
| ss, 3.0 V, 125 C | 7.55 | 1.519, 1.511, 1.497 | 2.534, 2.518, 2.479 | 0.00008, 0.00034, 0.00028 |
| ss, 5.5 V, 125 C | 7.88 | 1.601, 1.577, 1.554 | 2.556, 2.533, 2.489 | 0.00014, 0.00033, 0.00017 |
| ff, 3.0 V, -40 C | 7.55 | 1.517, 1.510, 1.502 | 2.457, 2.449, 2.429 | 0.00009, 0.00026, 0.00022 |
| ff, 5.5 V, -40 C | 7.92 | 1.606, 1.583, 1.562 | 2.480, 2.465, 2.440 | 0.00019, 0.00041, 0.00015 |
| ff, 3.0 V, 125 C | 7.57 | 1.523, 1.515, 1.503 | 2.449, 2.444, 2.425 | 0.00013, 0.00020, 0.00027 |
| ff, 5.5 V, 125 C | 7.93 | 1.612, 1.586, 1.561 | 2.473, 2.460, 2.435 | 0.00010, 0.00025, 0.00033 |

Every row is met at that level. The cell draws 7.53 to 7.93 uA at nominal Itune against the 20 uA budget. The cell ratio stays between 1.4967 and 1.6119 (limits 1.35 and 1.65) and rises with the supply, by up to 7.5 % at half the bias, because the sinks see more drain voltage than the Itune diode. The side ratio stays between 2.4255 and 2.5946 (limits 2.16 and 2.64), above 2.4 at every point and most at ss and half the bias. The start-up error is at most 0.00043 %.

A branch of the cell that drops out of saturation loses its current, which row bias_cell_ratio sees. The sign-off run plants one such fault, the [[fault]] entry bias_mpct_weak, which gives MPCT L = 20 um and W = 0.42 um in the size record in place of 4 um and 1 um, about 12 times less W/L. VCP must then fall further below VDD to pass Itune/2, and at 3.0 V the supply runs out. A scratch operating point of the schematic netlists at tt, 3.0 V, 125 C (kit's combined models, ngspice 45, one thread, not repeated by any tool) puts VCP at 40.2 mV, so the sink MNP has 40.2 mV across it against a vdsat of 0.146 V. MNP then carries 0.98 uA in place of 2.51 uA, and the cell ratio falls to 1.207 (1.513 unpatched). In the sign-off run on commit c417e8f, row bias_cell_ratio caught the fault with 12 of its 36 values outside, the least being 1.0867 at ss, 3.0 V, 125 C and twice the bias.

## Layout

layout/bias_tune.tcl gives the floorplan to the same generator as ota_do. The cell is 81.18 um by 20.98 um in its LEF (1722 um2 in sign-off's figure on commit c417e8f), on two levels, bottom first:

| level | devices, left to right |
|---|---|
| NMOS | dummy, MNI1 MNP MNB MNI2, dummy, then MNCB MNCT |
| PMOS | dummy, MPPB MPCN, dummy, then MPCT, then MPCB in its own well |

The two sinks sit between the two halves of the Itune diode, so that all of them share one centroid. Each level is closed in a tap ring, and MPCB's well has its own n+ ring tied to its source xcp. The capacitance extracted in the same run is 23.2 fF on ITUNE, 10.2 fF on VCP and 15.5 fF on VCN, small against the gates of the OTAs that these lines drive.

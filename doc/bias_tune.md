# bias_tune, the bias cell of the section

bias_tune takes the tuning current Itune and makes every bias of the section's transconductors from it. Itune enters ITUNE into an NMOS diode at L = 4 um, drawn as two devices of three fingers at the current density of ota_do's tails. That diode's gate line is the tail gate NB of every OTA, so the tails run at 1.92 Itune and the centre tail at 0.96 Itune, which gives ota_do 2.4 Itune per side (12 uA at the nominal 5 uA). Three more devices like them each mirror Itune/2 into a branch that makes one cascode bias, so every current in the cell and in the OTAs follows Itune over the whole trim range of 0.5x to 2x. No branch feeds another through a loop, so the cell has no state without current and needs no start-up circuit.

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

Each cascode bias is a stack of two devices on one gate. The copy (MPCB, MNCB) runs at the current density of the cascodes it serves, so it sits at their VGS. The other device (MPCT, MNCT) works in triode at 3.5 (PMOS) and 6 (NMOS) times less W/L than the mirror that the cascode sits on, scaled to its own current, and its drop is what that mirror gets across it. The drop scales with the overdrive, so the mirror keeps about the same margin as Itune moves.

The sizes are in sized/bias_tune.tcl, read by the netlist writer and the layout generator.

| group | devices | device | L (um) | finger W (um) x nf |
|---|---|---|---|---|
| mirror_in | MNI1, MNI2, MNP, MNB | nfet_g5v0d10v5 | 4 | 4.35 x 3 |
| bias_p | MPPB, MPCN | pfet_g5v0d10v5 | 4 | 5.215 x 1 |
| vcp_top | MPCT | pfet_g5v0d10v5 | 3.36 | 1 x 1 |
| vcp_diode | MPCB | pfet_g5v0d10v5 | 4 | 6.52 x 1 |
| vcn_top | MNCT | nfet_g5v0d10v5 | 5.76 | 1 x 1 |
| vcn_diode | MNCB | nfet_g5v0d10v5 | 4 | 4.345 x 1 |

## Why the PMOS cascodes have their bulk on their source

With ota_do's old cascode bias, gm/go at half the bias was 1876 at ff, 5.5 V, -40 C on the schematic, under the 2000 of row ota_gain_low_bias. An operating point of the schematic at that point splits go into its parts. The cascoded PMOS output gives about 4.2 nS and the NMOS output about 0.8 nS, but the measured go was 15.8 nS. The rest, 10.8 nS, is the drain-to-bulk current of the PMOS cascode MCOP (impact ionisation in the kit's model, 3.4 nA at 3.7 V across it), which falls by 3.2 % for each 10 mV less across the cascode. That current leaves through the n-well to VDD and bypasses the cascode, so no cascode bias can shield it. It hardly changes with the bias current (3.4 nA at 0.5x, 3.5 nA at 1x), so it weighs most where gm is least. The 4.2 and 0.8 nS are the cascode estimate gds1 gds2/(gm + gmbs) at the operating point, and the 10.8 nS is what is left of the measured go. The slope of isub over a 10 mV sweep of the output gives 11.0 nS directly. These figures come from a scratch operating point and DC sweep of the schematic before the bias cell (commit 39ed2e5), in signoff's deck of the OTA bench with its header of the kit's combined models, in ngspice 45 with one thread. No tool of the project repeats them.

With the bulk of each PMOS cascode on its own source, the same current returns into the source node, which the mirror device feeds at a fixed current, so it no longer reaches the output. Each cascode then needs a well of its own. The copy MPCB in the bias cell has its bulk on its source as well, so that it keeps the cascodes' VGS.

A sweep of a fixed VDD - VCP on the schematic showed the other limit. At 3.0 V, 125 C and twice the bias the output cascode needs the mirror's drop to stay under about 0.9 V, while at 5.5 V every extra volt on the mirror helps. The triode top at 3.5 times less W/L than the PMOS mirror was the one of 1/3, 1/3.5, 1/4 and 1/5 (bulks on sources) that gave the most even margin at 0.5x, 1x and 2x. These were scratch runs of the schematic at the 12 row points, and no tool of the project repeats them.

The NMOS side started at the eighth of the mirror's W/L that ota_do used before. The saturation survey then found the diode-side cascode MCNMD up to 76 mV short at 125 C and twice the bias, because the triode drop grows as the mobility falls. At a sixth the survey finds every NMOS mirror and cascode device saturated, with at least 58 mV on MCNMD and 87 mV on the mirror devices.

The same survey found the tails short of saturation at an input common mode of 1.25 V. The tails and the Itune diode now have three times the fingers of the study's pick at the same currents, which lowers the saturation voltage that they all share. The lag at 1 MHz fell as well, by about 0.08 degree at nominal bias on the schematic. The centre tail is still short at twice the bias (see Saturation survey of ota_do and bias_tune).

## Start-up

The start-up bench (benches/bias_tune_start.sp) ramps both supplies from 0 over 10 us with Itune applied from the start. It compares the supply currents of both cells and the two replica outputs of ota_do, 1 us after the end of the ramp, with their DC values from an operating point at the same supply. Row bias_startup holds the worst difference within 2 % at 0.5x, 1x and 2x Itune. A transient of the schematic read at the very end of the ramp, made while the cell was sized (with the narrower tails), showed the currents up to 1.8 % off at ff, 5.5 V, -40 C. That is the charging current of the ramp itself (0.55 V/us at 5.5 V) and not a start-up fault, so the bench waits 1 us.

## Figures

Rows bias_cell_current, bias_cell_ratio, bias_side_ratio and bias_startup hold the cell at tt, ss and ff, at 3.0 and 5.5 V and at -40 and 125 C. The table comes from `signoff run signoff/biquad_hq.toml` on the tree committed with the cell, after extraction (parasitics "c"), with the kit's combined models and ngspice 45 in HSPICE compatibility mode with one thread. The cell ratio is the cell's supply current over Itune (1.5 by design), and the side ratio is ota_do's current per side over Itune (2.4 by design), read at its replica outputs.

| point | cell current (uA) | cell ratio at 0.5x, 1x, 2x | side ratio at 0.5x, 1x, 2x | start-up error (%) at 0.5x, 1x, 2x |
|---|---|---|---|---|
| tt, 3.0 V, -40 C | 7.55 | 1.516, 1.510, 1.503 | 2.483, 2.472, 2.445 | 0.0002, 0.0005, 0.0006 |
| tt, 5.5 V, -40 C | 7.91 | 1.604, 1.581, 1.561 | 2.513, 2.496, 2.464 | 0.0003, 0.0008, 0.0004 |
| tt, 3.0 V, 125 C | 7.58 | 1.523, 1.515, 1.505 | 2.470, 2.463, 2.435 | 0.0001, 0.0002, 0.0002 |
| tt, 5.5 V, 125 C | 7.92 | 1.609, 1.584, 1.560 | 2.501, 2.487, 2.453 | 0.0003, 0.0004, 0.0003 |
| ss, 3.0 V, -40 C | 7.54 | 1.514, 1.508, 1.501 | 2.521, 2.504, 2.467 | 0.0000, 0.0006, 0.0002 |
| ss, 5.5 V, -40 C | 7.89 | 1.599, 1.577, 1.558 | 2.550, 2.527, 2.485 | 0.0005, 0.0007, 0.0005 |
| ss, 3.0 V, 125 C | 7.57 | 1.521, 1.513, 1.503 | 2.498, 2.487, 2.451 | 0.0001, 0.0001, 0.0003 |
| ss, 5.5 V, 125 C | 7.90 | 1.604, 1.580, 1.557 | 2.528, 2.510, 2.468 | 0.0004, 0.0003, 0.0002 |
| ff, 3.0 V, -40 C | 7.56 | 1.518, 1.511, 1.504 | 2.445, 2.440, 2.422 | 0.0001, 0.0002, 0.0002 |
| ff, 5.5 V, -40 C | 7.93 | 1.609, 1.585, 1.564 | 2.477, 2.466, 2.441 | 0.0001, 0.0004, 0.0004 |
| ff, 3.0 V, 125 C | 7.58 | 1.525, 1.517, 1.507 | 2.442, 2.438, 2.418 | 0.0001, 0.0004, 0.0002 |
| ff, 5.5 V, 125 C | 7.94 | 1.615, 1.589, 1.564 | 2.475, 2.465, 2.438 | 0.0001, 0.0002, 0.0002 |

Every row is met. The cell draws 7.5 to 7.9 uA at nominal Itune against the 20 uA budget. Both ratios sit above their design values at 5.5 V, by up to 7.7 % for the cell at half the bias, because the sinks see more drain voltage than the Itune diode. A branch of the cell that drops out of saturation loses its current, which row bias_cell_ratio sees. The sign-off run plants one such fault, the [[fault]] entry bias_mpct_weak, which makes MPCT 14 times weaker in the size record, so that the VCP sink sees about 40 mV at 3.0 V. In the fault's run the cell ratio fell to 1.209 at tt, 3.0 V, 125 C and to 1.092 at ss, 3.0 V, 125 C with twice the bias, and it left its row at all 12 points at 3.0 V with 1x or 2x Itune. At 5.5 V and at half the bias it stayed inside. The side ratio of the same runs stayed between 2.42 and 2.56 (2.51 at tt, 3.0 V, 125 C), so row bias_side_ratio does not catch this fault. These figures come from `signoff run signoff/biquad_hq.toml --only faults`, after extraction, on the tree that added the fault entry.

## Layout

layout/bias_tune.tcl gives the floorplan to the same generator as ota_do. The cell is 77.34 um by 20.98 um in its LEF (1641 um2 in sign-off's figure), on two levels, bottom first:

| level | devices, left to right |
|---|---|
| NMOS | dummy, MNI1 MNP MNB MNI2, dummy, then MNCB MNCT |
| PMOS | dummy, MPPB MPCN, dummy, then MPCT, then MPCB in its own well |

The two sinks sit between the two halves of the Itune diode, so that all of them share one centroid. Each level is closed in a tap ring, and MPCB's well has its own n+ ring tied to its source xcp. The extracted capacitance is 23.1 fF on ITUNE, 10.0 fF on VCP and 14.3 fF on VCN, small against the gates of the OTAs that these lines drive.

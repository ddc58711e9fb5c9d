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

With ota_do's old cascode bias, gm/go at half the bias was 1876 at ff, 5.5 V, -40 C on the schematic, under the 2000 of row ota_gain_low_bias. An operating point of the schematic at that point splits go into its parts. The cascoded PMOS output gives about 4.2 nS and the NMOS output about 0.8 nS, but the measured go was 15.8 nS. The rest, 10.8 nS, is the drain-to-bulk current of the PMOS cascode MCOP (impact ionisation in the kit's model, 3.4 nA at 3.7 V across it), which falls by 3.2 % for each 10 mV less across the cascode. That current leaves through the n-well to VDD and bypasses the cascode, so no cascode bias can shield it. It hardly changes with the bias current (3.4 nA at 0.5x, 3.5 nA at 1x), so it weighs most where gm is least.

With the bulk of each PMOS cascode on its own source, the same current returns into the source node, which the mirror device feeds at a fixed current, so it no longer reaches the output. Each cascode then needs a well of its own. The copy MPCB in the bias cell has its bulk on its source as well, so that it keeps the cascodes' VGS.

A sweep of a fixed VDD - VCP on the schematic showed the other limit. At 3.0 V, 125 C and twice the bias the output cascode needs the mirror's drop to stay under about 0.9 V, while at 5.5 V every extra volt on the mirror helps. The triode top at 3.5 times less W/L than the PMOS mirror was the one of 1/3, 1/3.5, 1/4 and 1/5 (bulks on sources) that gave the most even margin at 0.5x, 1x and 2x. These scratch runs are not repeated by a tool of the project, and their figures are in the design review.

The NMOS side started at the eighth of the mirror's W/L that ota_do used before. The saturation survey then found the diode-side cascode MCNMD up to 76 mV short at 125 C and twice the bias, because the triode drop grows as the mobility falls. At a sixth the survey finds every NMOS mirror and cascode device saturated, with at least 58 mV on MCNMD and 87 mV on the mirror devices.

The same survey found the tails short of saturation at an input common mode of 1.25 V. The tails and the Itune diode now have three times the fingers of the study's pick at the same currents, which lowers the saturation voltage that they all share. The lag at 1 MHz fell as well, by about 0.08 degree at nominal bias on the schematic. The centre tail is still short at twice the bias (see Saturation survey of ota_do and bias_tune).

## Start-up

The start-up bench (benches/bias_tune_start.sp) ramps VDD from 0 over 10 us with Itune applied from the start, and compares the supply currents of both cells and the two replica outputs of ota_do at 40 us with their DC values. Row bias_startup holds the worst difference within 2 %.

## Figures

To be filled from the sign-off run.

# ota_do, the double-output transconductor

ota_do is the symmetrical current-mirror OTA of the section, with a second pair of outputs. An NMOS input pair at L = 2 um works into two PMOS diodes. Each diode is copied 1:1 to an output branch, and side B is folded back by an NMOS mirror, so the main output delivers gm (INP - INN). A third PMOS on each diode, at the ratio 1/k1, gives the replica outputs OUTRP and OUTRN. Every branch that ends on an output, the replicas included, has a low-voltage cascode. The tail is mirrored from the IBIAS input, and the cell makes its own cascode biases.

| port | direction | description |
|---|---|---|
| INP, INN | input | differential input, common mode 1.5 V |
| OUT | output | main output, gm (INP - INN) |
| OUTRP, OUTRN | output | replica outputs, 1/k1 times the currents of sides A and B |
| IBIAS | input | bias current into an NMOS diode, 9.2 uA nominal |
| VDD, VSS | supply | 3.0 V to 5.5 V, ground |

## Sizes

The sizes are in sized/ota_do.tcl. The netlist writer, the bench writer and the layout generator all read that dict, so a later sizer only has to rewrite it. In the dict w is the finger width, so the SPICE width is w times nf.

| group | devices | device | L (um) | finger W (um) x nf | current |
|---|---|---|---|---|---|
| input | MINP1, MINP2, MINN1, MINN2 | nfet_g5v0d10v5 | 2 | 5 x 4 | 4.6 uA each |
| bias_n | MBD (diode), MTAIL1, MTAIL2 | nfet_g5v0d10v5 | 4 | 8 x 2 | 9.2 uA each |
| bias_c | MBCP, MBPB | nfet_g5v0d10v5 | 4 | 4 x 1 | 2.3 uA each |
| bias_p | MPPB (diode), MPCN | pfet_g5v0d10v5 | 4 | 4 x 1 | 2.3 uA each |
| vcp_diode | MPCP | pfet_g5v0d10v5 | 8 | 1 x 1 | 2.3 uA |
| vcn_diode | MNCN | nfet_g5v0d10v5 | 10 | 1 x 1 | 2.3 uA |
| mirror_p | MPDP, MPOP, MPDN, MPON, replicas MPRP, MPRN | pfet_g5v0d10v5 | 1 | 4 x 1 (replicas 4.24 x 1) | 9.2 uA |
| cascode_p | MCDP, MCOP, MCDN, MCON, replicas MCRP, MCRN | pfet_g5v0d10v5 | 1 | 4 x 1 (replicas 4.24 x 1) | 9.2 uA |
| mirror_n | MNMD, MNMO | nfet_g5v0d10v5 | 1 | 4 x 1 | 9.2 uA |
| cascode_n | MCNMD, MCNMO | nfet_g5v0d10v5 | 1 | 4 x 1 | 9.2 uA |

The diode paths of both mirrors are wide-swing cascodes: the cascode sits inside the diode loop, so the mirror devices of the diode and the output see nearly the same VDS.

## How it was sized

We started from the worked example of the plan. Each input side carries about 2.3 uA, and with gm/ID near 15 at L = 2 um that gives the 34.57 uS that C1 = 6 pF needs for f0d = 1.00 MHz. The first simulation of that point (schematic, TT, 3.3 V, 27 C) gave gm = 36.4 uS and gm/go = 7100, but two figures fell short.

The first was matching. Two OTAs side by side over 40 mismatch samples spread gm1/gm2 by about 8 % (one sigma), so the worst Qd sample came near 9 % against the 4 % that the plan allows. The kit models Vth mismatch only, at 12 mV um for pfet_g5v0d10v5 and 8.2 mV um for nfet_g5v0d10v5. At 2.3 uA the L = 1 um mirrors sit in moderate inversion, where a wider device hardly helps because gm/ID rises with W. Only current helps, about as 1/sqrt(I) once the mirrors are in strong inversion. The mirror study (doc/mirror_study.md) compares the candidates, and we took 9.2 uA per side, four times the worked example, with every current density kept. gm rises fourfold with it, so C1 and C2 of the section must rise too (C1 near 24 pF for f0d = 1.00 MHz). This is left to the sizer.

The second was the replica ratio. pfet_g5v0d10v5 at L = 1 um has a strong narrow-width effect in moderate inversion. At 2.3 uA a finger 5.92 % wider gave only 3.9 % more current, and the replica ratio came out at 1.047 instead of 1.0592. At 9.2 uA the mirrors are in strong inversion and the untrimmed ratio came out about 0.2 % low. The replica keeps the L and finger count of its parent and gets a trimmed finger width. The dict holds the ideal ratio (replica_ratio 1.0592) apart from a correction factor (replica_trim 1.0008), and the drawn finger is their product with the parent width, snapped to the 5 nm grid (4.24 um). The factor was set from the OTA bench on the schematic so that the 12 row points sit inside the 0.5 % window. Note that one grid step on a 4 um finger is 0.12 %, coarser than the 0.1 % that the plan quotes for the trim. Wider fingers would be needed for that.

The NMOS mirror was first drawn at W = 2 um. At 9.2 uA it went into triode at SS, 3.0 V, 125 C and the gain fell to about 550, so it went to W = 4 um with its cascode, and the VCN diode was narrowed to 1 um to lift VCN. The cascode bias branches run at a quarter of IBIAS to save current.

The plan's layout section asks for the replica to have the same finger width as its parent, while its transconductor section asks for a trimmed finger width. We follow the trimmed width, because the ratio 1.0592 cannot be made with equal fingers at the same finger count.

## Headroom

At the worst corner for headroom (SS, 3.0 V, -40 C) every device is in saturation on the schematic. The PMOS mirrors have 0.48 V across them against a saturation voltage of 0.25 V, the output PMOS cascode 1.01 V with OUT at 1.5 V, the NMOS mirror 0.34 V against 0.13 V, and the tail 0.40 V against 0.15 V.

## Figures

The rows of signoff/biquad_hq.toml hold gm, gm/go, lag at 1 MHz and the replica ratio at tt, ss and ff, each at 3.0 and 5.5 V and at -40 and 125 C. On the schematic (`signoff sim signoff/biquad_hq.toml ota --schematic`, run on commit 080c00e) the 12 points gave:

| figure | row | least | greatest |
|---|---|---|---|
| gm (uS) | 96 to 200 | 112.3 (ss, 3.0 V, 125 C) | 185.6 (ff, 5.5 V, -40 C) |
| gm/go | at least 2000 | 3017 (ff, 3.0 V, 125 C) | 12809 (ff, 5.5 V, -40 C) |
| lag at 1 MHz (degree) | at most 1.0 | 0.445 (ff, 5.5 V, -40 C) | 0.636 (ff, 3.0 V, 125 C) |
| replica ratio | 1.0539 to 1.0645 | 1.0568 (ff, 3.0 V, -40 C) | 1.0606 (ss, 5.5 V, 125 C) |

After extraction (`signoff run signoff/biquad_hq.toml`, run on commit 00cd883, parasitics "c") every row is met at the 12 points:

| point | gm (uS) | gm/go | lag at 1 MHz (degree) | replica ratio |
|---|---|---|---|---|
| tt, 3.0 V, -40 C | 182.0 | 6210 | 0.608 | 1.0577 |
| tt, 5.5 V, -40 C | 184.2 | 12404 | 0.584 | 1.0582 |
| tt, 3.0 V, 125 C | 113.1 | 3028 | 0.827 | 1.0587 |
| tt, 5.5 V, 125 C | 114.4 | 9465 | 0.797 | 1.0597 |
| ss, 3.0 V, -40 C | 180.6 | 6295 | 0.618 | 1.0586 |
| ss, 5.5 V, -40 C | 182.7 | 11961 | 0.592 | 1.0590 |
| ss, 3.0 V, 125 C | 112.3 | 3031 | 0.837 | 1.0596 |
| ss, 5.5 V, 125 C | 113.5 | 9435 | 0.806 | 1.0606 |
| ff, 3.0 V, -40 C | 183.3 | 6118 | 0.599 | 1.0568 |
| ff, 5.5 V, -40 C | 185.7 | 12745 | 0.576 | 1.0574 |
| ff, 3.0 V, 125 C | 113.9 | 3016 | 0.818 | 1.0577 |
| ff, 5.5 V, 125 C | 115.3 | 9461 | 0.791 | 1.0588 |

Only the lag moves with the layout. About 0.06 degree of the rise over the schematic comes from source and drain junctions, which the schematic leaves out, and the rest from wiring on dp, dn and nd (11.1, 10.4 and 5.9 fF).

The gm window follows from the trim range. f0d goes as gm/C, the MIM capacitance spreads by 11.5 % either way, and Itune of 0.5x to 2x moves gm by about 0.57x to 1.74x, so a nominal gm between about 89 and 213 uS can still be trimmed to f0d = 1.00 MHz. The row is tighter than that. One OTA draws 71 uA from VDD at TT, 3.3 V and 27 C, with IBIAS and both replica branches included (doc/mirror_study.md). Scaled to the section (OTA2 with its smaller g'm2 replica, OTA3 at a quarter, and Itune at 2x) that comes to roughly 300 uA against the 400 uA budget, so there is little room left to raise currents further.

## Over the tuning range

The rows hold at nominal bias. We also ran the OTA bench on the schematic at half and twice the bias, at the same 12 points. At half the bias (4.6 uA per side) gm/go stays above 4900 and the lag reaches 0.94 degree at 3.0 V and 125 C. At twice the bias the lag falls to 0.52 degree at most, but at 3.0 V and 125 C gm/go drops to about 450. There the VCP diode (L = 8 um) needs 2.7 V, VCP falls to 0.29 V, and the output cascodes leave saturation. The replica ratio moves with the bias, from 1.0532 to 1.0571 at half the bias (just under the 1.0539 of the row at its lowest, because the narrow-width effect grows as the mirrors leave strong inversion) and from 1.0579 to 1.0624 at twice the bias. The section needs high Itune only when slow and hot, and the bias cell that replaces the cell's own cascode bias must track Itune better.

## Layout

layout/draw.tcl draws ota_do in Magic from the same dict, with the kit's own device generators, and writes build/layout/ota_do.mag, its GDS and lef/ota_do.lef. The cell is 59.32 um by 34.59 um (2063 um2) and holds three rows:

| row | devices, left to right |
|---|---|
| PMOS, in one n-well | MPPB MPCN MPCP, then MCOP MCRP MPRP MPOP MPDP MCDP MCDN MPDN MPON MPRN MCRN MCON |
| input | dummy, MINP1 MINN1 MINN2 MINP2 (ABBA), dummy, and beside it the NMOS mirror MCNMD MNMD MNMO MCNMO in its own ring |
| bias | dummy, MBCP MTAIL1 MBD MTAIL2 MBPB MNCN, dummy |

Neighbours of equal finger width share a source or drain column, so the 16 input fingers form one strip. The replicas sit beside their parents at the least diffusion spacing and do not share diffusion with them, because their fingers are 0.24 um wider. Every row is closed in a tap ring contacted on all four sides, p+ to VSS for NMOS and n+ to VDD for PMOS. The ports are labelled in the top cell: INP, INN, OUTRP and OUTRN on metal 2, OUT and IBIAS on metal 3, VDD and VSS on the metal 1 of their rings.

## Linear range

The input pair has no degeneration. The linear-range bench (benches/ota_do_lin.sp) sweeps the differential input of ota_do alone with the output held at 1.5 V. It reports the input at which the incremental gm has fallen to 90 % of its peak, on the narrower side, and the output current at the end of the sweep in the weaker direction. On the schematic (`signoff sim signoff/biquad_hq.toml ota_lin --schematic`) it gave:

| corner | gm peak (uS) | 10 % compression (mV, differential) | output current limit (uA) |
|---|---|---|---|
| tt, 3.3 V, 27 C | 145.8 | 46.5 | 18.27 |
| ss, 3.0 V, 125 C | 112.3 | 60.1 | 18.16 |
| ff, 5.5 V, -40 C | 185.6 | 37.2 | 18.48 |

The output current saturates at the tail current, as expected. In the section OTA3 must deliver gm3 (VOUT - V2), and at 1 MHz VOUT - V2 is about 5 VIN, so OTA3 runs out of current near 27 mV peak at the input. This does not depend on the scale of the OTA, because the replica currents scale with it. The rule for the section is that every input pair is degenerated alike, with a degeneration that tracks Itune so that the gm ratios still track, and that the tails carry 0.25 V peak at VOUT at f0d. A 1 MHz transient of the section must show it before layout. With degeneration the current can stay where matching needs it while gm falls, so C1 could come back towards 6 pF. The row vout_compression holds the case and is pending until the section exists.

# Input-stage study of ota_do

The input stage of ota_do decides how much gm the tail current buys, how far the input can swing before the output current moves away from gm times the input, and how gm follows Itune. The mirrors decide the lag, the gain at twice the bias and, through the replica outputs, most of the DC offset at VOUT. In the section these pull against each other. A flatter stage has less gm per current, so the offset at VOUT, which goes as I1/gm1 times the mirrors' DC error, grows, and longer mirrors that match better lag more. This study runs every combination of a few input stages, mirror sizes and cascode biases on the schematic, each with its own bias cell and with the three OTAs of one section in every mismatch sample, and picks one.

This is the second study. The first chose a triplet against a compression bar that bounded only a falling fundamental, so it chose a stage whose fundamental grows by up to 2.8 dB, and it did not look at the offset at VOUT. Its report is in the history of this note (commit f4ed5fa). The bars below are those of the plan's bar table, with the fundamental bounded both ways, the flatness of gm bounded and the offset at VOUT estimated for every candidate.

## Candidates

The candidates are listed in tools/input_stage_candidates.tcl, with the stage groups at the reference current of 12 uA per side. Every stage shares the cascodes of ota_do, and each candidate gets its own bias cell.

| stage | how it works | input devices (finger W x nf / L, um) |
|---|---|---|
| d150, d160, d173 | multi-tanh doublet: two pairs, each on its own tail of 12 uA, with a wide device on one input and a narrow one on the other, so the two tanh curves sit on either side of zero. The three differ in the narrow device, near the flattest ratio | wide 1.6 x 5 / 2, narrow 1.5, 1.6 or 1.73 x 2 / 8, tails 10.44 x 6 / 4 |
| t450 | the first study's triplet with a wider narrow device, so its two outer curves sit closer together | wide 5.87 x 5 / 2, narrow 4.5 x 2 / 8, centre 2.61 x 1 / 8, tails 8.35 x 6 and 4.175 x 6 / 4 |

Each stage is run with four mirror sizes (5/1, 7.5/1.5, 6/2 and 8/2 um, one finger, the same for the PMOS and the NMOS mirror) and two PMOS triode tops in the bias cell (2.5 and 3 times under the PMOS mirror's W/L per unit current; the NMOS top stays at 6), which gives 32 candidates. Every candidate's OTA3 is run with its NMOS mirror at 2, 3 and 4 um in the same mismatch decks. A name gives the stage, the current, the mirror and the PMOS top, so d150_i12u0_w6_l2_t2u5 is the d150 doublet at 12 uA per side with 6/2 um mirrors and its PMOS top at 2.5.

The tool builds each candidate's record from sized/ota_do.tcl. It drops the stage groups of that record, puts in those of the candidate's stage and sets the mirrors to the candidate's size. Every other group keeps its current density. The bias cell is built from sized/bias_tune.tcl with its Itune diode at the tails' density, its cascode copies at the cascodes' density and its triode tops at the candidate's factors. replica_ratio and replica_trim are those of sized/ota_do.tcl. Each record is written to build/input_stage/NAME/ and read back through the record parser, with the records of OTA2 and of OTA3 at each mirror length beside it. sized/ is not touched.

## What is measured

Every figure comes from the project's own ngspice runs, one process per run folder, at most as many at once as -jobs allows (default six). The decks start with the same header as those of the mirror study (Mirror study of ota_do, section What is measured).

| setting | value |
|---|---|
| models | combined models of sky130A under $PDK_ROOT ($PDK_ROOT/sky130A/libs.tech/combined): the continuous parameter and model files, corners/CORNER.spice with its specialized_cells.spice, and the rescap pair of the corner |
| corners | tt with typical R and C, ss with high R and C, ff with low R and C |
| statistics | MC_PR_SWITCH=0, and MC_MM_SWITCH=0 except in the mismatch decks (1), with `.option seed` set to the deck's seed |
| simulator | ngspice 45 in HSPICE compatibility mode (`set ngbehavior=hsa` in a .spiceinit in each run folder) |
| solver | KLU in the mismatch decks, which hold about 3000 devices each and solve about twice as fast with it, and ngspice's default elsewhere |
| threads | one, from `set num_threads=1` in every deck and OMP_NUM_THREADS=1 |
| time limit | none, a run ends under ngspice's own iteration counts |

The 12 row points are tt, ss and ff at 3.0 and 5.5 V and at -40 and 125 C. Each candidate takes 35 runs, and one candidate takes a 36th, the direct run.

| run | points | what it gives |
|---|---|---|
| bias sweep | the 12 row points and tt, 3.3 V, 27 C | at each Itune ratio of 0.5, 0.55, 0.6, 0.64, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.6, 1.8 and 2.0: gm at 1 kHz, gm/go with the inputs held, lag at 1 MHz against 1 kHz, replica ratio and the supply current; once per point, the capacitance of one 20 um x 20 um cap_mim_m3_1 |
| linear range | tt, 3.3 V, 27 C at 1x, and ff, 5.5 V, -40 C, ss, 3.0 V, 125 C and ff, 3.0 V, -40 C at the Itune ratio that each needs, each at zero input and about plus and minus the one-sigma offset at OTA3's input | the lin bench's peak_ratio, fundamental_db and flatness_pct, each the worst over the input common modes 1.25, 1.5 and 1.75 V, and its hd3_dbc, which is printed only |
| mismatch | tt, 3.3 V, 27 C at 1x, seeds 1 to 10 | for 20 sections per deck, 200 in all: the DC currents and the gains at 1 kHz of the main and replica outputs of OTA1 and OTA2, and the DC output current and gm of OTA3 at each of its mirror lengths |
| direct run | tt, 3.3 V, 27 C at 1x, one sample of one candidate | VOUT - VIN of that sample wired as the section at DC |

The bias sweep uses the OTA bench's fixture and drive and measures the way the OTA bench does. One process steps the Itune ratio with `alterparam bias` and `reset`, which rebuilds the circuit from the parsed deck without reading the models again. The bench's `Ibias` is `ibias*bias`, so the ratio scales the bias current. The tool checks that gm rises at every step of every sweep, which also shows that the bias really moved. The MIM unit has its own AC source, so it does not load the OTA.

### Trim

f0d goes as gm/C, and the section is sized at tt, 3.3 V, 27 C at 1x. At each row point the needed Itune ratio r is the one at which gm(r)/C at that point equals gm(1)/C at tt, 3.3 V, 27 C, with ln gm taken as linear in ln r between the steps of the sweep. A ratio below 0.5 or above 2 is out of reach. It is then reported as the end of the range, marked, and it fails its bar. alpha = ln(gm(2)/gm(0.5)) / ln 4 at tt, 3.3 V, 27 C shows how closely gm follows Itune and is not a bar.

### Linear range

The linear-range runs take the needed ratio of their point (rounded to four decimals), clamped to 0.5 to 2 with a note in the deck when it is out of reach. The ratio is set by a `.param bias=R` line after the bench's own `.param vcm=... itune=... bias=1` line, since ngspice keeps the later definition. The lin bench's gm at 1.5 V must match the sweep's gm interpolated at R within 1 %, which shows that the ratio took.

Each point is run three times: at zero input, and with a DC differential input of plus and of minus the candidate's one-sigma offset at OTA3's input (the sigma of V2 - VOUT at the OTA3 mirror length kept, see Offset at VOUT). The offset is set by a `.param vos=V` line after the bench's own `.param vos=0` line. Every run prints the value that the bench's offset source holds before its first step, and it must be the one asked for. The peak ratio and the fundamental count from all 12 runs and the flatness from the four at zero input, where the bench also takes gm(0).

### Mismatch

Each mismatch deck holds 20 samples, and each sample is the three OTAs of one section on one bias cell with its own ideal Itune. OTA1 (xNNa) is the candidate's ota_do. OTA2 (xNNb) is the same cell with the g'm2 replica ratio 0.34509 and the same replica trim, netlisted as ota_do2. OTA3 is ota_sum, which has the stage and shared devices of ota_do without the four replica devices and brings its NMOS mirror's diode node out as INJ. A sample holds one OTA3 for each mirror length of the candidates file (xNNc1, xNNc2 and so on), all on the sample's bias cell. Every output is held at 1.5 V, every OTA takes the deck's one differential AC source of 1 V, and each OTA3 takes an ideal DC current Iinj into INJ in place of the negative replicas of OTA1 and OTA2.

OTA3 is sized from the candidate's record at a current I per side, with Iinj = I (1.0592 + 0.34509) x replica_trim, both negative replicas at balance. Its records are written beside the candidate's own, one per mirror length, with OTA2's.

| groups | OTA3 |
|---|---|
| every stage group, mirror_p, cascode_p | a quarter of the current at the same density and L, by the finger count where it comes out whole and by the finger width otherwise, snapped to the 5 nm grid within 0.5 %. A finger that would fall under the kit's 0.42 um, or off the grid by more than 0.5 %, is made from fewer and wider fingers |
| mirror_n | the candidate's W/L per unit current at I/4 + Iinj, at the OTA3 mirror length, in as few fingers as keep each at most 10 um |
| cascode_n | the same density at I/4 + Iinj, at its own L, in fingers of at most 10 um |

Each deck runs `op` and prints, for every sample, the DC current that OTA1 and OTA2 deliver into their held OUT, OUTRP and OUTRN and that each OTA3 delivers into its OUT. Then `ac lin 1 1e3 1e3` prints the real part of the same currents per volt of differential input, which are gm1, gm2, the replica gains and gm3. ngspice's i() of the source that holds an output is the current that the cell delivers into that node, as a test on behavioural stand-ins shows. A missing, repeated or garbled figure fails the candidate.

Samples are numbered seed by seed, so seed 1 gives samples 1 to 20 and seed 2 samples 21 to 40. sigma of gm1/gm2 is taken over all 200 samples (n - 1), and the worst Qd error is the greatest \|sqrt(gm1/gm2) - 1\| over the first 40, since Qd = sqrt(gm1 C2/(gm2 C1)). The tool fails a deck whose first two samples have equal gm1 and gm2, and fails the set when seeds 1 and 2 give the same first sample.

### Offset at VOUT

In the section OTA1 (+VIN, -V2) drives V1, OTA2 (+V1, -V2) drives V2 and OTA3 (+V2, -VOUT) drives VOUT. OTA1's positive replica ends on VOUT and its negative one in OTA3's INJ. OTA2's negative k2 swaps them, so its negative replica ends on VOUT and its positive one in INJ. At DC, OTA1 and OTA2 settle at the input vn = -I_out/gm that nulls their main output, and each replica current is taken there, R = I_r + g_r vn. With VOUT at V2 the net current into VOUT is

    I_net = R_p1 + R_n2 - (R_n1 + R_p2 - Iinj) + I_out3

where I_out3 is OTA3's DC output current with the ideal Iinj in place, so that the mismatch of OTA3's mirror at its full current is counted. OTA3 nulls I_net at its own input, so

    VOUT - VIN = -vn1 + I_net / gm3
    V2 - VOUT  = -I_net / gm3

For each OTA3 mirror length the tool gives, over the 200 samples, the sigma of VOUT - VIN (n - 1), which is the bar figure, its mean, the worst \|VOUT - VIN\| of the first 40 with its sample, and the sigma of OTA3's DC input V2 - VOUT. A candidate's offset figure is the sigma at the shortest length that meets the 45 mV bar, or the least sigma when none does, and that length is kept for the lin runs about the offset and the direct run. The estimate takes OTA3 as linear about zero input, its mirror at unity gain for the difference between the real and the ideal injected current, and the nodes of the section at 1.5 V.

### Direct run

The estimate is checked by a second simulation of one sample of the chosen candidate, or of the closest one when none meets every bar, or of the candidate named by -direct. The sample is the one of the first deck (seed 1) whose estimate is largest in magnitude, so that the check sees a figure well above its tolerance, unless -sample names another. The tool writes that seed's mismatch deck again with every instance in its place, because ngspice draws the mismatch per instance in netlist order, and wires the sample as the section at DC without capacitors.

| instance | INP | INN | OUT | second output |
|---|---|---|---|---|
| OTA1 | VIN, the held 1.5 V | V2 | V1 | OUTRP to VOUT, OUTRN to INJ |
| OTA2 | V1 | V2 | V2 | OUTRP to INJ, OUTRN to VOUT |
| OTA3 at the kept length | V2 | VOUT | VOUT | INJ, without its ideal Iinj |

V1, V2 and VOUT float, and the sample's other OTA3s stay as in the plain deck. The run prints VOUT - VIN and V2 - VOUT at the operating point, and the gm1 of every other sample of the deck, which must equal that of the plain deck within 1e-6, or the draws have moved.

The direct figure must lie within 2 mV plus 5 % of the estimate, or the tool fails after writing its report. The 5 % allows for gm3, which the estimate takes at zero input while OTA3 works at the sample's own input offset (the flatness bar lets gm move 10 % at 0.1 V), and the 2 mV for the conductances of the cascoded outputs and the mirror gain that the estimate takes as ideal. In a scratch run of three candidates, sample 1 of the d173 doublet with 7.5/1.5 um mirrors, with OTA3's mirror at 4 um, gave -75.3 mV directly against -73.6 mV estimated. The tolerance catches a factor of 2 or a wrong sign for any estimate above 2.1 mV, and the tool refuses a sample whose estimate is under 10 mV, so that the check always has the figure to see them.

### Section supply

The section's supply current at Itune 2x is estimated from the bias sweep at tt, 3.3 V, 27 C at 2x. I_ota is the current from VDD of one OTA in the bench with both replica branches (held at 1.5 V) included, I_rep the current of the two replica branches, I_cell that of the bias cell and Itune its input.

    section = I_ota + (I_ota - I_rep (1 - 0.34509/1.0592)) + (I_ota - I_rep)/4 + I_cell + Itune

The first term is OTA1. OTA2 is the same OTA with its g'm2 replicas, which are 0.34509/1.0592 of OTA1's. OTA3 is the unit at a quarter of the current with no replicas, whose mirror carries the negative replicas already counted in OTA1 and OTA2. One bias cell serves the three OTAs, so it is counted once.

### Pick

The bars are kept in lib/elk/study.tcl, and the generated tables below list them. A figure with several points meets its bar when every point does. The fundamental must stay within 1 dB of gm(0) x 0.304 V in either direction, so an expansion fails as a compression does. Among the candidates that meet every bar, the one with the least section supply estimate is chosen, ties going to the smaller sigma of gm1/gm2 and then to the candidate listed first. When none meets every bar, the closest is named: the fewest missed bars, then the smallest worst shortfall as a fraction of its bar. Each of the eleven bars counts on its own, so a candidate that misses both the peak ratio and the fundamental has missed two. tests/study.test covers the bars, the pick, the trim solver, the supply estimate, the sample numbering, the records of OTA2 and OTA3, the mismatch and direct decks and the offset estimate.

## Results

The tables below are generated by tools/input_stage_study.tcl and copied unchanged from build/input_stage/table.md. They were made with

    tclsh tools/input_stage_study.tcl -jobs 6

in the root of a clean clone at commit c978422. The 1121 ngspice runs took 2399 s with six at once. The models, options and header are those of the section What is measured.

Generated by tools/input_stage_study.tcl. Do not edit by hand; rerun the tool.

| item | value |
|---|---|
| command | `tclsh tools/input_stage_study.tcl -jobs 6` |
| date | 2026-12-24 08:29 UTC |
| commit | c97842211952b85e98ad9062eb0e5fc182e81269 |
| ngspice | 45, 1121 processes, at most 6 at once, one thread each, 2399 s |
| models | $PDK_ROOT/sky130A/libs.tech/combined, ngbehavior=hsa, one thread |

Bars of the pick

| bar | limit | where |
|---|---|---|
| peak ratio | at least 1.400 | lin bench, least over the input common modes, at the 4 lin points at zero input and about plus and minus the one-sigma offset at OTA3's input |
| fundamental | -1.00 dB to +1.00 dB | lin bench, greatest magnitude over the input common modes, the same 12 runs |
| gm flatness to 0.1 V | at most 10.00 % | lin bench, greatest over the input common modes, the 4 runs at zero input |
| needed Itune | 0.550 x to 1.800 x | Itune ratio that brings gm/C back to its value at tt, 3.3 V, 27 C, 12 points |
| lag at 1 MHz | at most 1.000 deg | phase of the output current at 1 MHz against 1 kHz, 12 points at 1x |
| gm/go at 0.5x and 1x | at least 2000 | 12 points at 0.5x and 1x |
| gm/go at 2x | at least 1000 | 12 points at 2x |
| sigma of gm1/gm2 | at most 2.60 % | 200 mismatch samples of OTA1 and OTA2 at tt, 3.3 V, 27 C |
| worst Qd error of 40 | at most 4.00 % | the first 40 of those samples, Qd = sqrt(gm1 C2/(gm2 C1)) |
| sigma of the VOUT offset | at most 45.0 mV | VOUT - VIN estimated for the same 200 samples, at the shortest OTA3 mirror length that meets the bar (or the least sigma) |
| section supply estimate | at most 340.0 uA | from one OTA and its bias cell at tt, 3.3 V, 27 C at 2x |

Candidates

| candidate | stage | current per side (uA) | Itune (uA) | mirror W/L, PMOS and NMOS (um) | tops PMOS, NMOS | gm at 1x (uS) | alpha | Itune least | at | Itune greatest | at | worst lag (deg) | at | least gm/go 0.5x, 1x | at | least gm/go 2x | at | least peak ratio | at | worst fundamental (dB) | at | worst flatness (%) | at | sigma gm1/gm2 (%) | worst Qd error (%) | sample | sigma VOUT offset (mV) | OTA3 mirror L (um) | OTA at 1x (uA) | OTA at 2x (uA) | section at 2x (uA) | bars missed | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| d150_i12u0_w5_l1_t2u5 | doublet | 12.0 | 5.000 | 5.0/1.0, 5.0/1.0 | 2.5, 6.0 | 37.96 | 0.622 | 0.671 | ff_5.5V_-40C | 1.728 | ss_3.0V_125C | 0.294 | ff_3.0V_125C | 956 | ff_3.0V_125C at 0.5x | 706 | ff_3.0V_125C at 2x | 1.245 | ff_3.0V_-40C at +sigma | +1.21 | ff_5.5V_-40C | 7.30 | ff_5.5V_-40C | 2.25 | 2.10 | 25 (seed 2, pair 5) | 104.1 | 4 | 76.2 | 150.5 | 315.6 | 5 | no |
| d150_i12u0_w5_l1_t3 | doublet | 12.0 | 5.000 | 5.0/1.0, 5.0/1.0 | 3.0, 6.0 | 37.88 | 0.624 | 0.679 | ff_3.0V_-40C | 1.732 | ss_5.5V_125C | 0.247 | ff_3.0V_125C | 1513 | ff_3.0V_125C at 1x | 855 | ff_3.0V_125C at 2x | 1.225 | ff_3.0V_-40C at +sigma | +1.23 | ff_5.5V_-40C | 7.25 | ff_5.5V_-40C | 1.96 | 1.85 | 35 (seed 2, pair 15) | 110.9 | 4 | 76.2 | 150.5 | 315.5 | 5 | no |
| d150_i12u0_w7u5_l1u5_t2u5 | doublet | 12.0 | 5.000 | 7.5/1.5, 7.5/1.5 | 2.5, 6.0 | 37.96 | 0.622 | 0.671 | ff_5.5V_-40C | 1.731 | ss_5.5V_125C | 0.669 | ff_3.0V_125C | 1091 | ff_3.0V_125C at 0.5x | 1017 | ff_3.0V_125C at 2x | 1.364 | ff_3.0V_-40C at +sigma | +1.21 | ff_5.5V_-40C | 7.28 | ff_5.5V_-40C | 1.72 | 1.71 | 25 (seed 2, pair 5) | 72.8 | 4 | 76.3 | 150.5 | 315.6 | 4 | no |
| d150_i12u0_w7u5_l1u5_t3 | doublet | 12.0 | 5.000 | 7.5/1.5, 7.5/1.5 | 3.0, 6.0 | 37.87 | 0.624 | 0.678 | ff_3.0V_-40C | 1.735 | ss_5.5V_125C | 0.594 | ff_3.0V_125C | 1941 | ff_3.0V_125C at 0.5x | 1388 | ff_3.0V_125C at 2x | 1.353 | ff_3.0V_-40C at +sigma | +1.24 | ff_5.5V_-40C at -sigma | 7.28 | ff_5.5V_-40C | 1.71 | 1.69 | 7 (seed 1, pair 7) | 77.2 | 4 | 76.2 | 150.5 | 315.6 | 4 | no |
| d150_i12u0_w6_l2_t2u5 | doublet | 12.0 | 5.000 | 6.0/2.0, 6.0/2.0 | 2.5, 6.0 | 37.83 | 0.625 | 0.678 | ff_3.0V_-40C | 1.737 | ss_5.5V_125C | 0.953 | ff_3.0V_125C | 3463 | ff_3.0V_125C at 0.5x | 1077 | ss_3.0V_125C at 2x | 1.414 | ff_3.0V_-40C at +sigma | +1.22 | ff_5.5V_-40C at -sigma | 6.89 | ff_5.5V_-40C | 1.64 | 1.67 | 7 (seed 1, pair 7) | 60.3 | 4 | 76.2 | 150.4 | 315.5 | 2 | no |
| d150_i12u0_w6_l2_t3 | doublet | 12.0 | 5.000 | 6.0/2.0, 6.0/2.0 | 3.0, 6.0 | 37.82 | 0.625 | 0.678 | ff_3.0V_-40C | 1.739 | ss_5.5V_125C | 0.930 | ff_3.0V_125C | 4989 | ff_3.0V_125C at 1x | 315 | ss_3.0V_125C at 2x | 1.412 | ff_3.0V_-40C at +sigma | +1.21 | ff_5.5V_-40C at -sigma | 6.64 | ff_5.5V_-40C | 1.76 | 1.82 | 7 (seed 1, pair 7) | 61.2 | 4 | 76.2 | 150.4 | 315.5 | 3 | no |
| d150_i12u0_w8_l2_t2u5 | doublet | 12.0 | 5.000 | 8.0/2.0, 8.0/2.0 | 2.5, 6.0 | 37.88 | 0.623 | 0.678 | ff_3.0V_-40C | 1.736 | ss_5.5V_125C | 1.045 | ff_3.0V_125C | 1862 | ff_3.0V_125C at 0.5x | 1586 | ff_3.0V_125C at 2x | 1.419 | ff_3.0V_-40C at +sigma | +1.23 | ff_5.5V_-40C at -sigma | 7.20 | ff_5.5V_-40C | 1.50 | 1.38 | 25 (seed 2, pair 5) | 58.6 | 4 | 76.3 | 150.5 | 315.6 | 4 | no |
| d150_i12u0_w8_l2_t3 | doublet | 12.0 | 5.000 | 8.0/2.0, 8.0/2.0 | 3.0, 6.0 | 37.83 | 0.625 | 0.678 | ff_3.0V_-40C | 1.738 | ss_5.5V_125C | 0.988 | ff_3.0V_125C | 3547 | ff_3.0V_125C at 0.5x | 1657 | ss_3.0V_125C at 2x | 1.415 | ff_3.0V_-40C at +sigma | +1.23 | ff_5.5V_-40C at -sigma | 6.94 | ff_5.5V_-40C | 1.67 | 1.72 | 7 (seed 1, pair 7) | 60.4 | 4 | 76.3 | 150.5 | 315.6 | 2 | no |
| d160_i12u0_w5_l1_t2u5 | doublet | 12.0 | 5.000 | 5.0/1.0, 5.0/1.0 | 2.5, 6.0 | 40.45 | 0.620 | 0.672 | ff_5.5V_-40C | 1.733 | ss_3.0V_125C | 0.319 | ff_3.0V_125C | 1015 | ff_3.0V_125C at 0.5x | 747 | ff_3.0V_125C at 2x | 1.168 | ff_3.0V_-40C at +sigma | +1.08 | ff_5.5V_-40C | 6.52 | ff_5.5V_-40C | 2.24 | 2.07 | 25 (seed 2, pair 5) | 100.3 | 4 | 76.2 | 150.5 | 315.6 | 5 | no |
| d160_i12u0_w5_l1_t3 | doublet | 12.0 | 5.000 | 5.0/1.0, 5.0/1.0 | 3.0, 6.0 | 40.36 | 0.622 | 0.680 | ff_3.0V_-40C | 1.735 | ss_5.5V_125C | 0.272 | ff_3.0V_125C | 1605 | ff_3.0V_125C at 1x | 906 | ff_3.0V_125C at 2x | 1.149 | ff_3.0V_-40C at +sigma | +1.10 | ff_5.5V_-40C | 6.51 | ff_5.5V_-40C | 1.94 | 1.84 | 35 (seed 2, pair 15) | 106.8 | 4 | 76.2 | 150.5 | 315.6 | 5 | no |
| d160_i12u0_w7u5_l1u5_t2u5 | doublet | 12.0 | 5.000 | 7.5/1.5, 7.5/1.5 | 2.5, 6.0 | 40.45 | 0.620 | 0.672 | ff_5.5V_-40C | 1.734 | ss_5.5V_125C | 0.694 | ff_3.0V_125C | 1158 | ff_3.0V_125C at 0.5x | 1077 | ff_3.0V_125C at 2x | 1.281 | ff_3.0V_-40C at +sigma | +1.07 | ff_5.5V_-40C | 6.49 | ff_5.5V_-40C | 1.70 | 1.68 | 25 (seed 2, pair 5) | 70.1 | 4 | 76.3 | 150.5 | 315.6 | 4 | no |
| d160_i12u0_w7u5_l1u5_t3 | doublet | 12.0 | 5.000 | 7.5/1.5, 7.5/1.5 | 3.0, 6.0 | 40.35 | 0.622 | 0.679 | ff_3.0V_-40C | 1.738 | ss_5.5V_125C | 0.619 | ff_3.0V_125C | 2060 | ff_3.0V_125C at 0.5x | 1470 | ff_3.0V_125C at 2x | 1.271 | ff_3.0V_-40C at +sigma | +1.11 | ff_5.5V_-40C | 6.54 | ff_5.5V_-40C | 1.69 | 1.67 | 7 (seed 1, pair 7) | 74.3 | 4 | 76.2 | 150.5 | 315.6 | 3 | no |
| d160_i12u0_w6_l2_t2u5 | doublet | 12.0 | 5.000 | 6.0/2.0, 6.0/2.0 | 2.5, 6.0 | 40.31 | 0.623 | 0.679 | ff_3.0V_-40C | 1.741 | ss_5.5V_125C | 0.979 | ff_3.0V_125C | 3676 | ff_3.0V_125C at 0.5x | 1144 | ss_3.0V_125C at 2x | 1.330 | ff_3.0V_-40C at +sigma | +1.09 | ff_5.5V_-40C | 6.16 | ff_5.5V_-40C | 1.62 | 1.65 | 7 (seed 1, pair 7) | 58.1 | 4 | 76.2 | 150.4 | 315.5 | 3 | no |
| d160_i12u0_w6_l2_t3 | doublet | 12.0 | 5.000 | 6.0/2.0, 6.0/2.0 | 3.0, 6.0 | 40.29 | 0.624 | 0.679 | ff_3.0V_-40C | 1.742 | ss_5.5V_125C | 0.956 | ff_3.0V_125C | 5293 | ff_3.0V_125C at 1x | 335 | ss_3.0V_125C at 2x | 1.327 | ff_3.0V_-40C at +sigma | +1.07 | ff_5.5V_-40C | 5.89 | ff_5.5V_-40C | 1.74 | 1.80 | 7 (seed 1, pair 7) | 59.0 | 4 | 76.2 | 150.4 | 315.5 | 4 | no |
| d160_i12u0_w8_l2_t2u5 | doublet | 12.0 | 5.000 | 8.0/2.0, 8.0/2.0 | 2.5, 6.0 | 40.36 | 0.622 | 0.679 | ff_3.0V_-40C | 1.739 | ss_5.5V_125C | 1.071 | ff_3.0V_125C | 1976 | ff_3.0V_125C at 0.5x | 1680 | ff_3.0V_125C at 2x | 1.334 | ff_3.0V_-40C at +sigma | +1.09 | ff_5.5V_-40C | 6.45 | ff_5.5V_-40C | 1.48 | 1.35 | 25 (seed 2, pair 5) | 56.4 | 4 | 76.3 | 150.5 | 315.6 | 5 | no |
| d160_i12u0_w8_l2_t3 | doublet | 12.0 | 5.000 | 8.0/2.0, 8.0/2.0 | 3.0, 6.0 | 40.31 | 0.623 | 0.679 | ff_3.0V_-40C | 1.741 | ss_5.5V_125C | 1.013 | ff_3.0V_125C | 3764 | ff_3.0V_125C at 0.5x | 1760 | ss_3.0V_125C at 2x | 1.330 | ff_3.0V_-40C at +sigma | +1.10 | ff_5.5V_-40C | 6.20 | ff_5.5V_-40C | 1.65 | 1.70 | 7 (seed 1, pair 7) | 58.2 | 4 | 76.3 | 150.5 | 315.6 | 4 | no |
| d173_i12u0_w5_l1_t2u5 | doublet | 12.0 | 5.000 | 5.0/1.0, 5.0/1.0 | 2.5, 6.0 | 43.61 | 0.619 | 0.673 | ff_5.5V_-40C | 1.739 | ss_3.0V_125C | 0.349 | ff_3.0V_125C | 1090 | ff_3.0V_125C at 0.5x | 801 | ff_3.0V_125C at 2x | 1.083 | ff_3.0V_-40C at +sigma | +0.90 | ff_5.5V_-40C | 5.52 | ff_5.5V_-40C | 2.22 | 2.03 | 25 (seed 2, pair 5) | 95.8 | 4 | 76.2 | 150.5 | 315.6 | 4 | no |
| d173_i12u0_w5_l1_t3 | doublet | 12.0 | 5.000 | 5.0/1.0, 5.0/1.0 | 3.0, 6.0 | 43.52 | 0.620 | 0.681 | ff_5.5V_-40C | 1.738 | ss_5.5V_125C | 0.302 | ff_3.0V_125C | 1723 | ff_3.0V_125C at 1x | 970 | ff_3.0V_125C at 2x | 1.065 | ff_3.0V_-40C at +sigma | +0.93 | ff_5.5V_-40C | 5.56 | ff_5.5V_-40C | 1.92 | 1.82 | 35 (seed 2, pair 15) | 102.0 | 4 | 76.2 | 150.5 | 315.6 | 4 | no |
| d173_i12u0_w7u5_l1u5_t2u5 | doublet | 12.0 | 5.000 | 7.5/1.5, 7.5/1.5 | 2.5, 6.0 | 43.61 | 0.619 | 0.672 | ff_5.5V_-40C | 1.740 | ss_3.0V_125C | 0.725 | ff_3.0V_125C | 1243 | ff_3.0V_125C at 0.5x | 1154 | ff_3.0V_125C at 2x | 1.189 | ff_3.0V_-40C at +sigma | +0.90 | ff_5.5V_-40C | 5.49 | ff_5.5V_-40C | 1.68 | 1.64 | 25 (seed 2, pair 5) | 66.9 | 4 | 76.3 | 150.5 | 315.6 | 3 | no |
| d173_i12u0_w7u5_l1u5_t3 | doublet | 12.0 | 5.000 | 7.5/1.5, 7.5/1.5 | 3.0, 6.0 | 43.50 | 0.620 | 0.681 | ff_3.0V_-40C | 1.742 | ss_5.5V_125C | 0.650 | ff_3.0V_125C | 2211 | ff_3.0V_125C at 0.5x | 1575 | ff_3.0V_125C at 2x | 1.179 | ff_3.0V_-40C at +sigma | +0.94 | ff_5.5V_-40C | 5.60 | ff_5.5V_-40C | 1.67 | 1.65 | 7 (seed 1, pair 7) | 71.0 | 4 | 76.3 | 150.5 | 315.6 | 2 | no |
| d173_i12u0_w6_l2_t2u5 | doublet | 12.0 | 5.000 | 6.0/2.0, 6.0/2.0 | 2.5, 6.0 | 43.46 | 0.621 | 0.680 | ff_3.0V_-40C | 1.745 | ss_5.5V_125C | 1.009 | ff_3.0V_125C | 3946 | ff_3.0V_125C at 0.5x | 1229 | ss_3.0V_125C at 2x | 1.235 | ff_3.0V_-40C at +sigma | +0.92 | ff_5.5V_-40C | 5.21 | ff_5.5V_-40C | 1.60 | 1.63 | 7 (seed 1, pair 7) | 55.4 | 4 | 76.2 | 150.5 | 315.5 | 3 | no |
| d173_i12u0_w6_l2_t3 | doublet | 12.0 | 5.000 | 6.0/2.0, 6.0/2.0 | 3.0, 6.0 | 43.44 | 0.622 | 0.680 | ff_3.0V_-40C | 1.746 | ss_5.5V_125C | 0.986 | ff_3.0V_125C | 5681 | ff_3.0V_125C at 1x | 360 | ss_3.0V_125C at 2x | 1.233 | ff_3.0V_-40C at +sigma | +0.91 | ff_5.5V_-40C | 4.94 | ff_5.5V_-40C | 1.72 | 1.78 | 7 (seed 1, pair 7) | 56.3 | 4 | 76.2 | 150.5 | 315.5 | 3 | no |
| d173_i12u0_w8_l2_t2u5 | doublet | 12.0 | 5.000 | 8.0/2.0, 8.0/2.0 | 2.5, 6.0 | 43.51 | 0.620 | 0.680 | ff_5.5V_-40C | 1.743 | ss_5.5V_125C | 1.101 | ff_3.0V_125C | 2122 | ff_3.0V_125C at 0.5x | 1800 | ff_3.0V_125C at 2x | 1.239 | ff_3.0V_-40C at +sigma | +0.92 | ff_5.5V_-40C | 5.48 | ff_5.5V_-40C | 1.46 | 1.32 | 26 (seed 2, pair 6) | 53.9 | 4 | 76.3 | 150.5 | 315.6 | 3 | no |
| d173_i12u0_w8_l2_t3 | doublet | 12.0 | 5.000 | 8.0/2.0, 8.0/2.0 | 3.0, 6.0 | 43.46 | 0.622 | 0.680 | ff_3.0V_-40C | 1.745 | ss_5.5V_125C | 1.044 | ff_3.0V_125C | 4041 | ff_3.0V_125C at 0.5x | 1892 | ss_3.0V_125C at 2x | 1.236 | ff_3.0V_-40C at +sigma | +0.93 | ff_5.5V_-40C | 5.26 | ff_5.5V_-40C | 1.63 | 1.68 | 7 (seed 1, pair 7) | 55.6 | 4 | 76.3 | 150.5 | 315.6 | 3 | no |
| t450_i12u0_w5_l1_t2u5 | triplet | 12.0 | 5.000 | 5.0/1.0, 5.0/1.0 | 2.5, 6.0 | 57.85 | 0.728 | 0.752 | ff_5.5V_-40C | 1.482 | ss_3.0V_125C | 0.779 | ff_3.0V_125C | 1374 | ff_3.0V_125C at 0.5x | 1171 | ff_3.0V_125C at 2x | 0.911 | ff_5.5V_-40C at +sigma | +2.02 | ff_5.5V_-40C | 44.63 | ff_5.5V_-40C | 2.22 | 2.85 | 7 (seed 1, pair 7) | 75.3 | 3 | 75.6 | 149.3 | 313.4 | 5 | no |
| t450_i12u0_w5_l1_t3 | triplet | 12.0 | 5.000 | 5.0/1.0, 5.0/1.0 | 3.0, 6.0 | 57.72 | 0.730 | 0.759 | ff_5.5V_-40C | 1.479 | ss_3.0V_125C | 0.724 | ss_3.0V_125C | 2194 | ff_3.0V_125C at 0.5x | 1414 | ff_3.0V_125C at 2x | 0.900 | ff_3.0V_-40C at +sigma | +2.08 | ff_5.5V_-40C | 45.00 | ff_5.5V_-40C | 1.98 | 2.49 | 7 (seed 1, pair 7) | 79.6 | 3 | 75.6 | 149.3 | 313.4 | 4 | no |
| t450_i12u0_w7u5_l1u5_t2u5 | triplet | 12.0 | 5.000 | 7.5/1.5, 7.5/1.5 | 2.5, 6.0 | 57.84 | 0.728 | 0.752 | ff_5.5V_-40C | 1.482 | ss_3.0V_125C | 1.151 | ff_3.0V_125C | 1571 | ff_3.0V_125C at 0.5x | 1696 | ff_3.0V_125C at 2x | 1.015 | ff_5.5V_-40C at +sigma | +2.02 | ff_5.5V_-40C | 44.59 | ff_5.5V_-40C | 1.65 | 1.93 | 7 (seed 1, pair 7) | 52.7 | 3 | 75.7 | 149.4 | 313.4 | 6 | no |
| t450_i12u0_w7u5_l1u5_t3 | triplet | 12.0 | 5.000 | 7.5/1.5, 7.5/1.5 | 3.0, 6.0 | 57.70 | 0.730 | 0.760 | ff_5.5V_-40C | 1.478 | ss_3.0V_125C | 1.071 | ss_3.0V_125C | 2796 | ff_3.0V_125C at 0.5x | 2299 | ff_3.0V_125C at 2x | 1.011 | ff_3.0V_-40C at +sigma | +2.09 | ff_5.5V_-40C | 45.14 | ff_5.5V_-40C | 1.71 | 1.65 | 26 (seed 2, pair 6) | 55.5 | 3 | 75.6 | 149.3 | 313.4 | 5 | no |
| t450_i12u0_w6_l2_t2u5 | triplet | 12.0 | 5.000 | 6.0/2.0, 6.0/2.0 | 2.5, 6.0 | 57.62 | 0.731 | 0.766 | ff_5.5V_-40C | 1.479 | ss_3.0V_125C | 1.486 | ss_3.0V_125C | 4987 | ff_3.0V_125C at 0.5x | 1879 | ss_3.0V_125C at 2x | 1.060 | ff_3.0V_-40C at +sigma | +2.08 | ff_5.5V_-40C | 44.61 | ff_5.5V_-40C | 1.63 | 1.49 | 26 (seed 2, pair 6) | 43.8 | 3 | 75.6 | 149.3 | 313.3 | 4 | no |
| t450_i12u0_w6_l2_t3 | triplet | 12.0 | 5.000 | 6.0/2.0, 6.0/2.0 | 3.0, 6.0 | 57.60 | 0.732 | 0.768 | ff_5.5V_-40C | 1.479 | ss_3.0V_125C | 1.464 | ss_3.0V_125C | 7630 | ff_3.0V_125C at 1x | 542 | ss_3.0V_125C at 2x | 1.059 | ff_3.0V_-40C at +sigma | +2.08 | ff_5.5V_-40C | 44.15 | ff_5.5V_-40C | 1.75 | 1.55 | 9 (seed 1, pair 9) | 44.3 | 3 | 75.6 | 149.3 | 313.3 | 5 | no |
| t450_i12u0_w8_l2_t2u5 | triplet | 12.0 | 5.000 | 8.0/2.0, 8.0/2.0 | 2.5, 6.0 | 57.70 | 0.730 | 0.759 | ff_5.5V_-40C | 1.480 | ss_3.0V_125C | 1.541 | ff_3.0V_125C | 2687 | ff_3.0V_125C at 0.5x | 2640 | ff_3.0V_125C at 2x | 1.064 | ff_3.0V_-40C at +sigma | +2.06 | ff_5.5V_-40C | 44.87 | ff_5.5V_-40C | 1.47 | 1.44 | 26 (seed 2, pair 6) | 42.6 | 3 | 75.7 | 149.4 | 313.4 | 4 | no |
| t450_i12u0_w8_l2_t3 | triplet | 12.0 | 5.000 | 8.0/2.0, 8.0/2.0 | 3.0, 6.0 | 57.63 | 0.731 | 0.765 | ff_5.5V_-40C | 1.478 | ss_3.0V_125C | 1.490 | ss_3.0V_125C | 5103 | ff_3.0V_125C at 0.5x | 2892 | ss_3.0V_125C at 2x | 1.061 | ff_3.0V_-40C at +sigma | +2.10 | ff_5.5V_-40C | 44.70 | ff_5.5V_-40C | 1.66 | 1.50 | 26 (seed 2, pair 6) | 43.8 | 3 | 75.7 | 149.4 | 313.4 | 4 | no |

No candidate meets every bar. Closest: d150_i12u0_w6_l2_t2u5, with the fewest missed bars and then the smallest worst shortfall: fundamental +1.22 dB at ff_5.5V_-40C at -sigma (6 of 12 points), bar -1.00 dB to +1.00 dB; sigma of the VOUT offset 60.3 mV at tt_3.3V_27C, bar at most 45.0 mV.

Why the others lost

| candidate | reason |
|---|---|
| d150_i12u0_w5_l1_t2u5 | peak ratio 1.245 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.21 dB at ff_5.5V_-40C (5 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 0.5x and 1x 956 at ff_3.0V_125C at 0.5x (23 of 24 points), bar at least 2000; gm/go at 2x 706 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 104.1 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d150_i12u0_w5_l1_t3 | peak ratio 1.225 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.23 dB at ff_5.5V_-40C (5 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 0.5x and 1x 1513 at ff_3.0V_125C at 1x (7 of 24 points), bar at least 2000; gm/go at 2x 855 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 110.9 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d150_i12u0_w7u5_l1u5_t2u5 | peak ratio 1.364 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.21 dB at ff_5.5V_-40C (6 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 0.5x and 1x 1091 at ff_3.0V_125C at 0.5x (17 of 24 points), bar at least 2000; sigma of the VOUT offset 72.8 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d150_i12u0_w7u5_l1u5_t3 | peak ratio 1.353 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.24 dB at ff_5.5V_-40C at -sigma (6 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 0.5x and 1x 1941 at ff_3.0V_125C at 0.5x (1 of 24 points), bar at least 2000; sigma of the VOUT offset 77.2 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d150_i12u0_w6_l2_t3 | fundamental +1.21 dB at ff_5.5V_-40C at -sigma (6 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 2x 315 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 61.2 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d150_i12u0_w8_l2_t2u5 | fundamental +1.23 dB at ff_5.5V_-40C at -sigma (6 of 12 points), bar -1.00 dB to +1.00 dB; lag at 1 MHz 1.045 deg at ff_3.0V_125C (2 of 12 points), bar at most 1.000 deg; gm/go at 0.5x and 1x 1862 at ff_3.0V_125C at 0.5x (1 of 24 points), bar at least 2000; sigma of the VOUT offset 58.6 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d150_i12u0_w8_l2_t3 | fundamental +1.23 dB at ff_5.5V_-40C at -sigma (6 of 12 points), bar -1.00 dB to +1.00 dB; sigma of the VOUT offset 60.4 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d160_i12u0_w5_l1_t2u5 | peak ratio 1.168 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.08 dB at ff_5.5V_-40C (1 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 0.5x and 1x 1015 at ff_3.0V_125C at 0.5x (21 of 24 points), bar at least 2000; gm/go at 2x 747 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 100.3 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d160_i12u0_w5_l1_t3 | peak ratio 1.149 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.10 dB at ff_5.5V_-40C (1 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 0.5x and 1x 1605 at ff_3.0V_125C at 1x (7 of 24 points), bar at least 2000; gm/go at 2x 906 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 106.8 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d160_i12u0_w7u5_l1u5_t2u5 | peak ratio 1.281 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.07 dB at ff_5.5V_-40C (3 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 0.5x and 1x 1158 at ff_3.0V_125C at 0.5x (15 of 24 points), bar at least 2000; sigma of the VOUT offset 70.1 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d160_i12u0_w7u5_l1u5_t3 | peak ratio 1.271 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.11 dB at ff_5.5V_-40C (3 of 12 points), bar -1.00 dB to +1.00 dB; sigma of the VOUT offset 74.3 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d160_i12u0_w6_l2_t2u5 | peak ratio 1.330 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.09 dB at ff_5.5V_-40C (3 of 12 points), bar -1.00 dB to +1.00 dB; sigma of the VOUT offset 58.1 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d160_i12u0_w6_l2_t3 | peak ratio 1.327 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.07 dB at ff_5.5V_-40C (3 of 12 points), bar -1.00 dB to +1.00 dB; gm/go at 2x 335 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 59.0 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d160_i12u0_w8_l2_t2u5 | peak ratio 1.334 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.09 dB at ff_5.5V_-40C (3 of 12 points), bar -1.00 dB to +1.00 dB; lag at 1 MHz 1.071 deg at ff_3.0V_125C (4 of 12 points), bar at most 1.000 deg; gm/go at 0.5x and 1x 1976 at ff_3.0V_125C at 0.5x (1 of 24 points), bar at least 2000; sigma of the VOUT offset 56.4 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d160_i12u0_w8_l2_t3 | peak ratio 1.330 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; fundamental +1.10 dB at ff_5.5V_-40C (3 of 12 points), bar -1.00 dB to +1.00 dB; lag at 1 MHz 1.013 deg at ff_3.0V_125C (1 of 12 points), bar at most 1.000 deg; sigma of the VOUT offset 58.2 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d173_i12u0_w5_l1_t2u5 | peak ratio 1.083 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; gm/go at 0.5x and 1x 1090 at ff_3.0V_125C at 0.5x (20 of 24 points), bar at least 2000; gm/go at 2x 801 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 95.8 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d173_i12u0_w5_l1_t3 | peak ratio 1.065 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; gm/go at 0.5x and 1x 1723 at ff_3.0V_125C at 1x (5 of 24 points), bar at least 2000; gm/go at 2x 970 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 102.0 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d173_i12u0_w7u5_l1u5_t2u5 | peak ratio 1.189 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; gm/go at 0.5x and 1x 1243 at ff_3.0V_125C at 0.5x (13 of 24 points), bar at least 2000; sigma of the VOUT offset 66.9 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d173_i12u0_w7u5_l1u5_t3 | peak ratio 1.179 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; sigma of the VOUT offset 71.0 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d173_i12u0_w6_l2_t2u5 | peak ratio 1.235 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; lag at 1 MHz 1.009 deg at ff_3.0V_125C (1 of 12 points), bar at most 1.000 deg; sigma of the VOUT offset 55.4 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d173_i12u0_w6_l2_t3 | peak ratio 1.233 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; gm/go at 2x 360 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of the VOUT offset 56.3 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d173_i12u0_w8_l2_t2u5 | peak ratio 1.239 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; lag at 1 MHz 1.101 deg at ff_3.0V_125C (6 of 12 points), bar at most 1.000 deg; sigma of the VOUT offset 53.9 mV at tt_3.3V_27C, bar at most 45.0 mV |
| d173_i12u0_w8_l2_t3 | peak ratio 1.236 at ff_3.0V_-40C at +sigma (4 of 12 points), bar at least 1.400; lag at 1 MHz 1.044 deg at ff_3.0V_125C (4 of 12 points), bar at most 1.000 deg; sigma of the VOUT offset 55.6 mV at tt_3.3V_27C, bar at most 45.0 mV |
| t450_i12u0_w5_l1_t2u5 | peak ratio 0.911 at ff_5.5V_-40C at +sigma (8 of 12 points), bar at least 1.400; fundamental +2.02 dB at ff_5.5V_-40C (9 of 12 points), bar -1.00 dB to +1.00 dB; gm flatness to 0.1 V 44.63 % at ff_5.5V_-40C (3 of 4 points), bar at most 10.00 %; gm/go at 0.5x and 1x 1374 at ff_3.0V_125C at 0.5x (10 of 24 points), bar at least 2000; sigma of the VOUT offset 75.3 mV at tt_3.3V_27C, bar at most 45.0 mV |
| t450_i12u0_w5_l1_t3 | peak ratio 0.900 at ff_3.0V_-40C at +sigma (8 of 12 points), bar at least 1.400; fundamental +2.08 dB at ff_5.5V_-40C (9 of 12 points), bar -1.00 dB to +1.00 dB; gm flatness to 0.1 V 45.00 % at ff_5.5V_-40C (3 of 4 points), bar at most 10.00 %; sigma of the VOUT offset 79.6 mV at tt_3.3V_27C, bar at most 45.0 mV |
| t450_i12u0_w7u5_l1u5_t2u5 | peak ratio 1.015 at ff_5.5V_-40C at +sigma (8 of 12 points), bar at least 1.400; fundamental +2.02 dB at ff_5.5V_-40C (9 of 12 points), bar -1.00 dB to +1.00 dB; gm flatness to 0.1 V 44.59 % at ff_5.5V_-40C (3 of 4 points), bar at most 10.00 %; lag at 1 MHz 1.151 deg at ff_3.0V_125C (6 of 12 points), bar at most 1.000 deg; gm/go at 0.5x and 1x 1571 at ff_3.0V_125C at 0.5x (4 of 24 points), bar at least 2000; sigma of the VOUT offset 52.7 mV at tt_3.3V_27C, bar at most 45.0 mV |
| t450_i12u0_w7u5_l1u5_t3 | peak ratio 1.011 at ff_3.0V_-40C at +sigma (8 of 12 points), bar at least 1.400; fundamental +2.09 dB at ff_5.5V_-40C (9 of 12 points), bar -1.00 dB to +1.00 dB; gm flatness to 0.1 V 45.14 % at ff_5.5V_-40C (3 of 4 points), bar at most 10.00 %; lag at 1 MHz 1.071 deg at ss_3.0V_125C (4 of 12 points), bar at most 1.000 deg; sigma of the VOUT offset 55.5 mV at tt_3.3V_27C, bar at most 45.0 mV |
| t450_i12u0_w6_l2_t2u5 | peak ratio 1.060 at ff_3.0V_-40C at +sigma (8 of 12 points), bar at least 1.400; fundamental +2.08 dB at ff_5.5V_-40C (9 of 12 points), bar -1.00 dB to +1.00 dB; gm flatness to 0.1 V 44.61 % at ff_5.5V_-40C (3 of 4 points), bar at most 10.00 %; lag at 1 MHz 1.486 deg at ss_3.0V_125C (6 of 12 points), bar at most 1.000 deg |
| t450_i12u0_w6_l2_t3 | peak ratio 1.059 at ff_3.0V_-40C at +sigma (8 of 12 points), bar at least 1.400; fundamental +2.08 dB at ff_5.5V_-40C (9 of 12 points), bar -1.00 dB to +1.00 dB; gm flatness to 0.1 V 44.15 % at ff_5.5V_-40C (3 of 4 points), bar at most 10.00 %; lag at 1 MHz 1.464 deg at ss_3.0V_125C (6 of 12 points), bar at most 1.000 deg; gm/go at 2x 542 at ss_3.0V_125C at 2x (2 of 12 points), bar at least 1000 |
| t450_i12u0_w8_l2_t2u5 | peak ratio 1.064 at ff_3.0V_-40C at +sigma (8 of 12 points), bar at least 1.400; fundamental +2.06 dB at ff_5.5V_-40C (9 of 12 points), bar -1.00 dB to +1.00 dB; gm flatness to 0.1 V 44.87 % at ff_5.5V_-40C (3 of 4 points), bar at most 10.00 %; lag at 1 MHz 1.541 deg at ff_3.0V_125C (8 of 12 points), bar at most 1.000 deg |
| t450_i12u0_w8_l2_t3 | peak ratio 1.061 at ff_3.0V_-40C at +sigma (8 of 12 points), bar at least 1.400; fundamental +2.10 dB at ff_5.5V_-40C (9 of 12 points), bar -1.00 dB to +1.00 dB; gm flatness to 0.1 V 44.70 % at ff_5.5V_-40C (3 of 4 points), bar at most 10.00 %; lag at 1 MHz 1.490 deg at ss_3.0V_125C (6 of 12 points), bar at most 1.000 deg |

Offset at VOUT per OTA3 mirror length (VOUT - VIN over 200 samples; the worst is the greatest magnitude of the first 40; * marks the length kept)

| candidate | OTA3 mirror_n W x nf / L (um) | sigma (mV) | mean (mV) | worst of 40 (mV) | sample | sigma of OTA3 input (mV) | kept |
|---|---|---|---|---|---|---|---|
| d150_i12u0_w5_l1_t2u5 | 8.27 x 2 / 2.0 | 107.5 | 9.4 | 332.6 | 35 (seed 2, pair 15) | 118.8 |  |
| d150_i12u0_w5_l1_t2u5 | 8.27 x 3 / 3.0 | 108.7 | 8.4 | -324.7 | 13 (seed 1, pair 13) | 120.1 |  |
| d150_i12u0_w5_l1_t2u5 | 8.27 x 4 / 4.0 | 104.1 | 5.6 | 284.8 | 25 (seed 2, pair 5) | 115.6 | * |
| d150_i12u0_w5_l1_t3 | 8.27 x 2 / 2.0 | 114.0 | 9.8 | 341.2 | 35 (seed 2, pair 15) | 125.4 |  |
| d150_i12u0_w5_l1_t3 | 8.27 x 3 / 3.0 | 115.7 | 8.5 | -339.5 | 13 (seed 1, pair 13) | 127.1 |  |
| d150_i12u0_w5_l1_t3 | 8.27 x 4 / 4.0 | 110.9 | 5.8 | 310.6 | 25 (seed 2, pair 5) | 122.4 | * |
| d150_i12u0_w7u5_l1u5_t2u5 | 8.27 x 2 / 2.0 | 79.3 | 7.3 | 249.5 | 35 (seed 2, pair 15) | 86.2 |  |
| d150_i12u0_w7u5_l1u5_t2u5 | 8.27 x 3 / 3.0 | 77.4 | 5.5 | -235.4 | 13 (seed 1, pair 13) | 84.4 |  |
| d150_i12u0_w7u5_l1u5_t2u5 | 8.27 x 4 / 4.0 | 72.8 | 3.7 | 199.8 | 25 (seed 2, pair 5) | 80.0 | * |
| d150_i12u0_w7u5_l1u5_t3 | 8.27 x 2 / 2.0 | 83.3 | 7.5 | 255.3 | 35 (seed 2, pair 15) | 90.4 |  |
| d150_i12u0_w7u5_l1u5_t3 | 8.27 x 3 / 3.0 | 81.9 | 5.6 | -244.9 | 13 (seed 1, pair 13) | 89.0 |  |
| d150_i12u0_w7u5_l1u5_t3 | 8.27 x 4 / 4.0 | 77.2 | 3.8 | 216.1 | 25 (seed 2, pair 5) | 84.5 | * |
| d150_i12u0_w6_l2_t2u5 | 9.925 x 1 / 2.0 | 69.1 | 6.6 | 214.4 | 35 (seed 2, pair 15) | 74.2 |  |
| d150_i12u0_w6_l2_t2u5 | 7.445 x 2 / 3.0 | 65.2 | 4.1 | -195.9 | 13 (seed 1, pair 13) | 70.3 |  |
| d150_i12u0_w6_l2_t2u5 | 9.925 x 2 / 4.0 | 60.3 | 2.9 | 166.1 | 25 (seed 2, pair 5) | 65.6 | * |
| d150_i12u0_w6_l2_t3 | 9.925 x 1 / 2.0 | 69.9 | 6.7 | 215.7 | 35 (seed 2, pair 15) | 75.0 |  |
| d150_i12u0_w6_l2_t3 | 7.445 x 2 / 3.0 | 66.1 | 4.2 | -198.1 | 13 (seed 1, pair 13) | 71.3 |  |
| d150_i12u0_w6_l2_t3 | 9.925 x 2 / 4.0 | 61.2 | 3.0 | 169.7 | 25 (seed 2, pair 5) | 66.6 | * |
| d150_i12u0_w8_l2_t2u5 | 6.615 x 2 / 2.0 | 67.5 | 6.4 | 210.9 | 35 (seed 2, pair 15) | 72.4 |  |
| d150_i12u0_w8_l2_t2u5 | 9.925 x 2 / 3.0 | 63.4 | 4.0 | -192.2 | 13 (seed 1, pair 13) | 68.5 |  |
| d150_i12u0_w8_l2_t2u5 | 8.82 x 3 / 4.0 | 58.6 | 2.8 | 160.2 | 25 (seed 2, pair 5) | 63.8 | * |
| d150_i12u0_w8_l2_t3 | 6.615 x 2 / 2.0 | 69.0 | 6.5 | 213.5 | 35 (seed 2, pair 15) | 74.1 |  |
| d150_i12u0_w8_l2_t3 | 9.925 x 2 / 3.0 | 65.3 | 4.1 | -196.3 | 13 (seed 1, pair 13) | 70.4 |  |
| d150_i12u0_w8_l2_t3 | 8.82 x 3 / 4.0 | 60.4 | 2.9 | 167.0 | 25 (seed 2, pair 5) | 65.7 | * |
| d160_i12u0_w5_l1_t2u5 | 8.27 x 2 / 2.0 | 103.6 | 9.1 | 320.9 | 35 (seed 2, pair 15) | 114.2 |  |
| d160_i12u0_w5_l1_t2u5 | 8.27 x 3 / 3.0 | 104.8 | 8.1 | -312.5 | 13 (seed 1, pair 13) | 115.5 |  |
| d160_i12u0_w5_l1_t2u5 | 8.27 x 4 / 4.0 | 100.3 | 5.4 | 274.0 | 25 (seed 2, pair 5) | 111.1 | * |
| d160_i12u0_w5_l1_t3 | 8.27 x 2 / 2.0 | 109.8 | 9.4 | 329.1 | 35 (seed 2, pair 15) | 120.6 |  |
| d160_i12u0_w5_l1_t3 | 8.27 x 3 / 3.0 | 111.4 | 8.2 | -326.7 | 13 (seed 1, pair 13) | 122.2 |  |
| d160_i12u0_w5_l1_t3 | 8.27 x 4 / 4.0 | 106.8 | 5.6 | 298.8 | 25 (seed 2, pair 5) | 117.7 | * |
| d160_i12u0_w7u5_l1u5_t2u5 | 8.27 x 2 / 2.0 | 76.4 | 7.0 | 240.6 | 35 (seed 2, pair 15) | 82.9 |  |
| d160_i12u0_w7u5_l1u5_t2u5 | 8.27 x 3 / 3.0 | 74.5 | 5.3 | -226.6 | 13 (seed 1, pair 13) | 81.2 |  |
| d160_i12u0_w7u5_l1u5_t2u5 | 8.27 x 4 / 4.0 | 70.1 | 3.6 | 192.3 | 25 (seed 2, pair 5) | 76.9 | * |
| d160_i12u0_w7u5_l1u5_t3 | 8.27 x 2 / 2.0 | 80.2 | 7.2 | 246.3 | 35 (seed 2, pair 15) | 86.9 |  |
| d160_i12u0_w7u5_l1u5_t3 | 8.27 x 3 / 3.0 | 78.8 | 5.4 | -235.7 | 13 (seed 1, pair 13) | 85.6 |  |
| d160_i12u0_w7u5_l1u5_t3 | 8.27 x 4 / 4.0 | 74.3 | 3.7 | 208.0 | 25 (seed 2, pair 5) | 81.2 | * |
| d160_i12u0_w6_l2_t2u5 | 9.925 x 1 / 2.0 | 66.5 | 6.3 | 206.8 | 35 (seed 2, pair 15) | 71.3 |  |
| d160_i12u0_w6_l2_t2u5 | 7.445 x 2 / 3.0 | 62.8 | 4.0 | -188.6 | 13 (seed 1, pair 13) | 67.6 |  |
| d160_i12u0_w6_l2_t2u5 | 9.925 x 2 / 4.0 | 58.1 | 2.8 | 159.9 | 25 (seed 2, pair 5) | 63.1 | * |
| d160_i12u0_w6_l2_t3 | 9.925 x 1 / 2.0 | 67.3 | 6.4 | 208.1 | 35 (seed 2, pair 15) | 72.1 |  |
| d160_i12u0_w6_l2_t3 | 7.445 x 2 / 3.0 | 63.7 | 4.0 | -190.7 | 13 (seed 1, pair 13) | 68.6 |  |
| d160_i12u0_w6_l2_t3 | 9.925 x 2 / 4.0 | 59.0 | 2.9 | 163.4 | 25 (seed 2, pair 5) | 64.0 | * |
| d160_i12u0_w8_l2_t2u5 | 6.615 x 2 / 2.0 | 64.9 | 6.1 | 203.4 | 35 (seed 2, pair 15) | 69.6 |  |
| d160_i12u0_w8_l2_t2u5 | 9.925 x 2 / 3.0 | 61.1 | 3.9 | -185.0 | 13 (seed 1, pair 13) | 65.8 |  |
| d160_i12u0_w8_l2_t2u5 | 8.82 x 3 / 4.0 | 56.4 | 2.7 | 154.3 | 25 (seed 2, pair 5) | 61.4 | * |
| d160_i12u0_w8_l2_t3 | 6.615 x 2 / 2.0 | 66.5 | 6.2 | 205.9 | 35 (seed 2, pair 15) | 71.2 |  |
| d160_i12u0_w8_l2_t3 | 9.925 x 2 / 3.0 | 62.9 | 4.0 | -189.0 | 13 (seed 1, pair 13) | 67.7 |  |
| d160_i12u0_w8_l2_t3 | 8.82 x 3 / 4.0 | 58.2 | 2.8 | 160.8 | 25 (seed 2, pair 5) | 63.2 | * |
| d173_i12u0_w5_l1_t2u5 | 8.27 x 2 / 2.0 | 98.9 | 8.7 | 306.8 | 35 (seed 2, pair 15) | 108.8 |  |
| d173_i12u0_w5_l1_t2u5 | 8.27 x 3 / 3.0 | 100.0 | 7.7 | -298.1 | 13 (seed 1, pair 13) | 109.9 |  |
| d173_i12u0_w5_l1_t2u5 | 8.27 x 4 / 4.0 | 95.8 | 5.2 | 261.2 | 25 (seed 2, pair 5) | 105.9 | * |
| d173_i12u0_w5_l1_t3 | 8.27 x 2 / 2.0 | 104.8 | 9.0 | 314.7 | 35 (seed 2, pair 15) | 114.8 |  |
| d173_i12u0_w5_l1_t3 | 8.27 x 3 / 3.0 | 106.3 | 7.9 | -311.6 | 13 (seed 1, pair 13) | 116.4 |  |
| d173_i12u0_w5_l1_t3 | 8.27 x 4 / 4.0 | 102.0 | 5.3 | 284.8 | 25 (seed 2, pair 5) | 112.1 | * |
| d173_i12u0_w7u5_l1u5_t2u5 | 8.27 x 2 / 2.0 | 72.9 | 6.7 | 230.0 | 35 (seed 2, pair 15) | 79.0 |  |
| d173_i12u0_w7u5_l1u5_t2u5 | 8.27 x 3 / 3.0 | 71.1 | 5.0 | -216.2 | 13 (seed 1, pair 13) | 77.3 |  |
| d173_i12u0_w7u5_l1u5_t2u5 | 8.27 x 4 / 4.0 | 66.9 | 3.4 | 183.4 | 25 (seed 2, pair 5) | 73.3 | * |
| d173_i12u0_w7u5_l1u5_t3 | 8.27 x 2 / 2.0 | 76.5 | 6.9 | 235.4 | 35 (seed 2, pair 15) | 82.8 |  |
| d173_i12u0_w7u5_l1u5_t3 | 8.27 x 3 / 3.0 | 75.2 | 5.1 | -224.8 | 13 (seed 1, pair 13) | 81.5 |  |
| d173_i12u0_w7u5_l1u5_t3 | 8.27 x 4 / 4.0 | 71.0 | 3.5 | 198.3 | 25 (seed 2, pair 5) | 77.4 | * |
| d173_i12u0_w6_l2_t2u5 | 9.925 x 1 / 2.0 | 63.5 | 6.0 | 197.7 | 35 (seed 2, pair 15) | 67.9 |  |
| d173_i12u0_w6_l2_t2u5 | 7.445 x 2 / 3.0 | 59.9 | 3.8 | -180.0 | 13 (seed 1, pair 13) | 64.4 |  |
| d173_i12u0_w6_l2_t2u5 | 9.925 x 2 / 4.0 | 55.4 | 2.7 | 152.5 | 25 (seed 2, pair 5) | 60.1 | * |
| d173_i12u0_w6_l2_t3 | 9.925 x 1 / 2.0 | 64.2 | 6.1 | 198.9 | 35 (seed 2, pair 15) | 68.7 |  |
| d173_i12u0_w6_l2_t3 | 7.445 x 2 / 3.0 | 60.8 | 3.9 | -181.9 | 13 (seed 1, pair 13) | 65.3 |  |
| d173_i12u0_w6_l2_t3 | 9.925 x 2 / 4.0 | 56.3 | 2.8 | 155.9 | 25 (seed 2, pair 5) | 61.0 | * |
| d173_i12u0_w8_l2_t2u5 | 6.615 x 2 / 2.0 | 62.0 | 5.9 | 194.4 | 35 (seed 2, pair 15) | 66.3 |  |
| d173_i12u0_w8_l2_t2u5 | 9.925 x 2 / 3.0 | 58.3 | 3.7 | -176.5 | 13 (seed 1, pair 13) | 62.7 |  |
| d173_i12u0_w8_l2_t2u5 | 8.82 x 3 / 4.0 | 53.9 | 2.6 | 147.2 | 25 (seed 2, pair 5) | 58.5 | * |
| d173_i12u0_w8_l2_t3 | 6.615 x 2 / 2.0 | 63.4 | 6.0 | 196.8 | 35 (seed 2, pair 15) | 67.8 |  |
| d173_i12u0_w8_l2_t3 | 9.925 x 2 / 3.0 | 60.0 | 3.8 | -180.3 | 13 (seed 1, pair 13) | 64.5 |  |
| d173_i12u0_w8_l2_t3 | 8.82 x 3 / 4.0 | 55.6 | 2.7 | 153.4 | 25 (seed 2, pair 5) | 60.2 | * |
| t450_i12u0_w5_l1_t2u5 | 8.27 x 2 / 2.0 | 80.7 | -0.4 | -210.8 | 11 (seed 1, pair 11) | 89.0 |  |
| t450_i12u0_w5_l1_t2u5 | 8.27 x 3 / 3.0 | 75.3 | -5.0 | 222.2 | 28 (seed 2, pair 8) | 83.5 | * |
| t450_i12u0_w5_l1_t2u5 | 8.27 x 4 / 4.0 | 79.5 | -5.4 | 186.7 | 28 (seed 2, pair 8) | 87.8 |  |
| t450_i12u0_w5_l1_t3 | 8.27 x 2 / 2.0 | 85.0 | -0.6 | -223.0 | 11 (seed 1, pair 11) | 93.4 |  |
| t450_i12u0_w5_l1_t3 | 8.27 x 3 / 3.0 | 79.6 | -5.3 | 235.4 | 28 (seed 2, pair 8) | 87.8 | * |
| t450_i12u0_w5_l1_t3 | 8.27 x 4 / 4.0 | 84.1 | -5.8 | 201.1 | 28 (seed 2, pair 8) | 92.4 |  |
| t450_i12u0_w7u5_l1u5_t2u5 | 8.27 x 2 / 2.0 | 58.3 | 0.2 | -148.0 | 11 (seed 1, pair 11) | 63.4 |  |
| t450_i12u0_w7u5_l1u5_t2u5 | 8.27 x 3 / 3.0 | 52.7 | -3.4 | 156.2 | 28 (seed 2, pair 8) | 57.9 | * |
| t450_i12u0_w7u5_l1u5_t2u5 | 8.27 x 4 / 4.0 | 55.7 | -4.0 | -123.5 | 29 (seed 2, pair 9) | 60.9 |  |
| t450_i12u0_w7u5_l1u5_t3 | 8.27 x 2 / 2.0 | 61.0 | 0.0 | -156.0 | 11 (seed 1, pair 11) | 66.2 |  |
| t450_i12u0_w7u5_l1u5_t3 | 8.27 x 3 / 3.0 | 55.5 | -3.6 | 164.4 | 28 (seed 2, pair 8) | 60.6 | * |
| t450_i12u0_w7u5_l1u5_t3 | 8.27 x 4 / 4.0 | 58.6 | -4.3 | -131.3 | 29 (seed 2, pair 9) | 63.9 |  |
| t450_i12u0_w6_l2_t2u5 | 9.925 x 1 / 2.0 | 49.7 | 0.3 | 121.3 | 21 (seed 2, pair 1) | 53.4 |  |
| t450_i12u0_w6_l2_t2u5 | 7.445 x 2 / 3.0 | 43.8 | -2.7 | 126.8 | 28 (seed 2, pair 8) | 47.5 | * |
| t450_i12u0_w6_l2_t2u5 | 9.925 x 2 / 4.0 | 46.0 | -3.6 | -109.7 | 29 (seed 2, pair 9) | 49.8 |  |
| t450_i12u0_w6_l2_t3 | 9.925 x 1 / 2.0 | 50.3 | 0.3 | 122.6 | 21 (seed 2, pair 1) | 54.0 |  |
| t450_i12u0_w6_l2_t3 | 7.445 x 2 / 3.0 | 44.3 | -2.8 | 128.7 | 28 (seed 2, pair 8) | 48.1 | * |
| t450_i12u0_w6_l2_t3 | 9.925 x 2 / 4.0 | 46.6 | -3.6 | -111.3 | 29 (seed 2, pair 9) | 50.4 |  |
| t450_i12u0_w8_l2_t2u5 | 6.615 x 2 / 2.0 | 48.5 | 0.4 | 118.3 | 21 (seed 2, pair 1) | 52.2 |  |
| t450_i12u0_w8_l2_t2u5 | 9.925 x 2 / 3.0 | 42.6 | -2.6 | 124.0 | 28 (seed 2, pair 8) | 46.3 | * |
| t450_i12u0_w8_l2_t2u5 | 8.82 x 3 / 4.0 | 44.8 | -3.4 | -106.5 | 29 (seed 2, pair 9) | 48.5 |  |
| t450_i12u0_w8_l2_t3 | 6.615 x 2 / 2.0 | 49.6 | 0.3 | -121.5 | 11 (seed 1, pair 11) | 53.3 |  |
| t450_i12u0_w8_l2_t3 | 9.925 x 2 / 3.0 | 43.8 | -2.7 | 127.4 | 28 (seed 2, pair 8) | 47.5 | * |
| t450_i12u0_w8_l2_t3 | 8.82 x 3 / 4.0 | 46.0 | -3.6 | -109.7 | 29 (seed 2, pair 9) | 49.8 |  |

Direct run of one sample wired as the section at DC, against its estimate (allowed: 2.0 mV plus 5 % of the estimate)

| candidate | sample | OTA3 mirror L (um) | estimate VOUT - VIN (mV) | direct (mV) | difference (mV) | allowed (mV) | OTA3 input, estimate (mV) | direct (mV) | largest change of gm1 in the other samples | agrees |
|---|---|---|---|---|---|---|---|---|---|---|
| d150_i12u0_w6_l2_t2u5 | 13 (seed 1, pair 13) | 4 | -104.47 | -103.72 | +0.75 | 7.22 | 111.74 | 110.99 | 2.7e-11 | yes |

Needed Itune ratio at each point (< and > mark a ratio out of the 0.5 to 2 reach)

| candidate | tt_3.0V_-40C | tt_3.0V_125C | tt_5.5V_-40C | tt_5.5V_125C | ss_3.0V_-40C | ss_3.0V_125C | ss_5.5V_-40C | ss_5.5V_125C | ff_3.0V_-40C | ff_3.0V_125C | ff_5.5V_-40C | ff_5.5V_125C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| d150_i12u0_w5_l1_t2u5 | 0.767 | 1.415 | 0.758 | 1.412 | 0.877 | 1.728 | 0.867 | 1.727 | 0.679 | 1.157 | 0.671 | 1.152 |
| d150_i12u0_w5_l1_t3 | 0.766 | 1.412 | 0.766 | 1.421 | 0.875 | 1.723 | 0.875 | 1.732 | 0.679 | 1.157 | 0.679 | 1.164 |
| d150_i12u0_w7u5_l1u5_t2u5 | 0.767 | 1.416 | 0.758 | 1.415 | 0.877 | 1.728 | 0.867 | 1.731 | 0.679 | 1.158 | 0.671 | 1.154 |
| d150_i12u0_w7u5_l1u5_t3 | 0.766 | 1.412 | 0.767 | 1.424 | 0.874 | 1.722 | 0.877 | 1.735 | 0.678 | 1.157 | 0.680 | 1.167 |
| d150_i12u0_w6_l2_t2u5 | 0.765 | 1.414 | 0.773 | 1.428 | 0.874 | 1.725 | 0.882 | 1.737 | 0.678 | 1.158 | 0.686 | 1.173 |
| d150_i12u0_w6_l2_t3 | 0.765 | 1.413 | 0.775 | 1.430 | 0.873 | 1.724 | 0.884 | 1.739 | 0.678 | 1.158 | 0.688 | 1.175 |
| d150_i12u0_w8_l2_t2u5 | 0.766 | 1.414 | 0.766 | 1.424 | 0.875 | 1.725 | 0.876 | 1.736 | 0.678 | 1.158 | 0.679 | 1.166 |
| d150_i12u0_w8_l2_t3 | 0.765 | 1.412 | 0.772 | 1.428 | 0.873 | 1.722 | 0.881 | 1.738 | 0.678 | 1.158 | 0.685 | 1.172 |
| d160_i12u0_w5_l1_t2u5 | 0.765 | 1.422 | 0.756 | 1.417 | 0.871 | 1.733 | 0.860 | 1.730 | 0.680 | 1.166 | 0.672 | 1.159 |
| d160_i12u0_w5_l1_t3 | 0.764 | 1.419 | 0.764 | 1.425 | 0.869 | 1.728 | 0.868 | 1.735 | 0.680 | 1.165 | 0.680 | 1.171 |
| d160_i12u0_w7u5_l1u5_t2u5 | 0.765 | 1.422 | 0.755 | 1.420 | 0.871 | 1.733 | 0.861 | 1.734 | 0.680 | 1.166 | 0.672 | 1.161 |
| d160_i12u0_w7u5_l1u5_t3 | 0.764 | 1.419 | 0.765 | 1.429 | 0.868 | 1.727 | 0.870 | 1.738 | 0.679 | 1.165 | 0.681 | 1.174 |
| d160_i12u0_w6_l2_t2u5 | 0.763 | 1.420 | 0.770 | 1.434 | 0.868 | 1.731 | 0.875 | 1.741 | 0.679 | 1.166 | 0.686 | 1.180 |
| d160_i12u0_w6_l2_t3 | 0.763 | 1.419 | 0.773 | 1.435 | 0.867 | 1.730 | 0.877 | 1.742 | 0.679 | 1.166 | 0.689 | 1.182 |
| d160_i12u0_w8_l2_t2u5 | 0.764 | 1.421 | 0.764 | 1.429 | 0.869 | 1.731 | 0.869 | 1.739 | 0.679 | 1.166 | 0.680 | 1.173 |
| d160_i12u0_w8_l2_t3 | 0.763 | 1.419 | 0.770 | 1.433 | 0.868 | 1.727 | 0.875 | 1.741 | 0.679 | 1.166 | 0.686 | 1.179 |
| d173_i12u0_w5_l1_t2u5 | 0.763 | 1.429 | 0.753 | 1.422 | 0.865 | 1.739 | 0.853 | 1.733 | 0.681 | 1.175 | 0.673 | 1.167 |
| d173_i12u0_w5_l1_t3 | 0.762 | 1.426 | 0.761 | 1.431 | 0.862 | 1.734 | 0.861 | 1.738 | 0.681 | 1.174 | 0.681 | 1.178 |
| d173_i12u0_w7u5_l1u5_t2u5 | 0.763 | 1.429 | 0.753 | 1.425 | 0.864 | 1.740 | 0.853 | 1.737 | 0.681 | 1.175 | 0.672 | 1.169 |
| d173_i12u0_w7u5_l1u5_t3 | 0.761 | 1.426 | 0.762 | 1.435 | 0.862 | 1.733 | 0.863 | 1.742 | 0.681 | 1.175 | 0.681 | 1.182 |
| d173_i12u0_w6_l2_t2u5 | 0.761 | 1.428 | 0.768 | 1.439 | 0.861 | 1.737 | 0.868 | 1.745 | 0.680 | 1.176 | 0.687 | 1.188 |
| d173_i12u0_w6_l2_t3 | 0.761 | 1.427 | 0.770 | 1.441 | 0.861 | 1.736 | 0.870 | 1.746 | 0.680 | 1.175 | 0.690 | 1.190 |
| d173_i12u0_w8_l2_t2u5 | 0.762 | 1.428 | 0.761 | 1.435 | 0.862 | 1.737 | 0.862 | 1.743 | 0.680 | 1.175 | 0.680 | 1.181 |
| d173_i12u0_w8_l2_t3 | 0.761 | 1.426 | 0.767 | 1.439 | 0.861 | 1.733 | 0.867 | 1.745 | 0.680 | 1.175 | 0.687 | 1.187 |
| t450_i12u0_w5_l1_t2u5 | 0.827 | 1.302 | 0.809 | 1.285 | 0.883 | 1.482 | 0.866 | 1.466 | 0.771 | 1.142 | 0.752 | 1.125 |
| t450_i12u0_w5_l1_t3 | 0.826 | 1.300 | 0.816 | 1.293 | 0.881 | 1.479 | 0.872 | 1.471 | 0.770 | 1.142 | 0.759 | 1.134 |
| t450_i12u0_w7u5_l1u5_t2u5 | 0.827 | 1.302 | 0.809 | 1.288 | 0.883 | 1.482 | 0.866 | 1.469 | 0.771 | 1.143 | 0.752 | 1.127 |
| t450_i12u0_w7u5_l1u5_t3 | 0.825 | 1.300 | 0.817 | 1.296 | 0.881 | 1.478 | 0.873 | 1.474 | 0.770 | 1.142 | 0.760 | 1.137 |
| t450_i12u0_w6_l2_t2u5 | 0.825 | 1.301 | 0.822 | 1.300 | 0.880 | 1.479 | 0.878 | 1.478 | 0.770 | 1.143 | 0.766 | 1.143 |
| t450_i12u0_w6_l2_t3 | 0.825 | 1.300 | 0.824 | 1.302 | 0.880 | 1.479 | 0.879 | 1.479 | 0.770 | 1.143 | 0.768 | 1.145 |
| t450_i12u0_w8_l2_t2u5 | 0.826 | 1.301 | 0.816 | 1.296 | 0.881 | 1.480 | 0.873 | 1.475 | 0.770 | 1.143 | 0.759 | 1.137 |
| t450_i12u0_w8_l2_t3 | 0.825 | 1.300 | 0.821 | 1.300 | 0.880 | 1.478 | 0.877 | 1.477 | 0.770 | 1.143 | 0.765 | 1.142 |

Lag at 1 MHz against 1 kHz at 1x (deg)

| candidate | tt_3.0V_-40C | tt_3.0V_125C | tt_5.5V_-40C | tt_5.5V_125C | ss_3.0V_-40C | ss_3.0V_125C | ss_5.5V_-40C | ss_5.5V_125C | ff_3.0V_-40C | ff_3.0V_125C | ff_5.5V_-40C | ff_5.5V_125C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| d150_i12u0_w5_l1_t2u5 | 0.073 | 0.268 | 0.030 | 0.224 | 0.033 | 0.237 | -0.008 | 0.193 | 0.101 | 0.294 | 0.057 | 0.250 |
| d150_i12u0_w5_l1_t3 | 0.039 | 0.226 | -0.001 | 0.186 | 0.001 | 0.200 | -0.037 | 0.159 | 0.064 | 0.247 | 0.023 | 0.208 |
| d150_i12u0_w7u5_l1u5_t2u5 | 0.357 | 0.639 | 0.305 | 0.585 | 0.311 | 0.603 | 0.263 | 0.551 | 0.391 | 0.669 | 0.336 | 0.613 |
| d150_i12u0_w7u5_l1u5_t3 | 0.300 | 0.574 | 0.255 | 0.527 | 0.260 | 0.548 | 0.217 | 0.502 | 0.328 | 0.594 | 0.281 | 0.547 |
| d150_i12u0_w6_l2_t2u5 | 0.499 | 0.934 | 0.452 | 0.904 | 0.462 | 0.909 | 0.416 | 0.879 | 0.525 | 0.953 | 0.476 | 0.927 |
| d150_i12u0_w6_l2_t3 | 0.479 | 0.912 | 0.435 | 0.885 | 0.444 | 0.890 | 0.400 | 0.861 | 0.504 | 0.930 | 0.457 | 0.906 |
| d150_i12u0_w8_l2_t2u5 | 0.622 | 1.021 | 0.568 | 0.971 | 0.578 | 0.991 | 0.527 | 0.942 | 0.654 | 1.045 | 0.598 | 0.995 |
| d150_i12u0_w8_l2_t3 | 0.574 | 0.970 | 0.526 | 0.926 | 0.535 | 0.946 | 0.489 | 0.903 | 0.601 | 0.988 | 0.552 | 0.945 |
| d160_i12u0_w5_l1_t2u5 | 0.103 | 0.296 | 0.061 | 0.253 | 0.069 | 0.269 | 0.028 | 0.226 | 0.127 | 0.319 | 0.083 | 0.276 |
| d160_i12u0_w5_l1_t3 | 0.069 | 0.254 | 0.029 | 0.214 | 0.038 | 0.233 | -0.001 | 0.192 | 0.090 | 0.272 | 0.049 | 0.233 |
| d160_i12u0_w7u5_l1u5_t2u5 | 0.387 | 0.667 | 0.336 | 0.614 | 0.348 | 0.635 | 0.299 | 0.584 | 0.416 | 0.694 | 0.362 | 0.639 |
| d160_i12u0_w7u5_l1u5_t3 | 0.330 | 0.602 | 0.285 | 0.556 | 0.297 | 0.580 | 0.254 | 0.534 | 0.353 | 0.619 | 0.307 | 0.573 |
| d160_i12u0_w6_l2_t2u5 | 0.530 | 0.962 | 0.483 | 0.933 | 0.498 | 0.942 | 0.453 | 0.911 | 0.551 | 0.979 | 0.502 | 0.952 |
| d160_i12u0_w6_l2_t3 | 0.510 | 0.941 | 0.465 | 0.914 | 0.480 | 0.922 | 0.437 | 0.893 | 0.529 | 0.956 | 0.483 | 0.932 |
| d160_i12u0_w8_l2_t2u5 | 0.652 | 1.049 | 0.599 | 1.000 | 0.614 | 1.023 | 0.563 | 0.975 | 0.680 | 1.071 | 0.623 | 1.021 |
| d160_i12u0_w8_l2_t3 | 0.604 | 0.998 | 0.557 | 0.955 | 0.571 | 0.979 | 0.526 | 0.935 | 0.627 | 1.013 | 0.577 | 0.970 |
| d173_i12u0_w5_l1_t2u5 | 0.138 | 0.330 | 0.096 | 0.287 | 0.111 | 0.307 | 0.070 | 0.264 | 0.157 | 0.349 | 0.113 | 0.306 |
| d173_i12u0_w5_l1_t3 | 0.104 | 0.288 | 0.065 | 0.248 | 0.079 | 0.270 | 0.041 | 0.230 | 0.120 | 0.302 | 0.079 | 0.264 |
| d173_i12u0_w7u5_l1u5_t2u5 | 0.422 | 0.701 | 0.371 | 0.647 | 0.389 | 0.673 | 0.340 | 0.622 | 0.446 | 0.725 | 0.392 | 0.669 |
| d173_i12u0_w7u5_l1u5_t3 | 0.365 | 0.636 | 0.320 | 0.590 | 0.338 | 0.618 | 0.295 | 0.572 | 0.383 | 0.650 | 0.337 | 0.603 |
| d173_i12u0_w6_l2_t2u5 | 0.565 | 0.996 | 0.518 | 0.967 | 0.540 | 0.980 | 0.494 | 0.950 | 0.581 | 1.009 | 0.533 | 0.983 |
| d173_i12u0_w6_l2_t3 | 0.545 | 0.975 | 0.500 | 0.948 | 0.522 | 0.960 | 0.478 | 0.931 | 0.559 | 0.986 | 0.513 | 0.962 |
| d173_i12u0_w8_l2_t2u5 | 0.687 | 1.083 | 0.634 | 1.034 | 0.656 | 1.061 | 0.605 | 1.013 | 0.710 | 1.101 | 0.654 | 1.051 |
| d173_i12u0_w8_l2_t3 | 0.639 | 1.032 | 0.592 | 0.989 | 0.612 | 1.016 | 0.567 | 0.973 | 0.657 | 1.044 | 0.607 | 1.001 |
| t450_i12u0_w5_l1_t2u5 | 0.452 | 0.773 | 0.386 | 0.706 | 0.465 | 0.770 | 0.400 | 0.702 | 0.437 | 0.779 | 0.368 | 0.711 |
| t450_i12u0_w5_l1_t3 | 0.408 | 0.719 | 0.347 | 0.658 | 0.425 | 0.724 | 0.365 | 0.661 | 0.388 | 0.717 | 0.325 | 0.657 |
| t450_i12u0_w7u5_l1u5_t2u5 | 0.730 | 1.141 | 0.655 | 1.063 | 0.737 | 1.133 | 0.665 | 1.057 | 0.720 | 1.151 | 0.642 | 1.071 |
| t450_i12u0_w7u5_l1u5_t3 | 0.665 | 1.066 | 0.599 | 0.999 | 0.680 | 1.071 | 0.616 | 1.003 | 0.647 | 1.064 | 0.579 | 0.996 |
| t450_i12u0_w6_l2_t2u5 | 0.899 | 1.480 | 0.826 | 1.422 | 0.915 | 1.486 | 0.844 | 1.425 | 0.879 | 1.476 | 0.804 | 1.421 |
| t450_i12u0_w6_l2_t3 | 0.877 | 1.455 | 0.806 | 1.400 | 0.895 | 1.464 | 0.826 | 1.405 | 0.854 | 1.448 | 0.783 | 1.397 |
| t450_i12u0_w8_l2_t2u5 | 1.004 | 1.539 | 0.926 | 1.464 | 1.013 | 1.538 | 0.939 | 1.464 | 0.991 | 1.541 | 0.911 | 1.466 |
| t450_i12u0_w8_l2_t3 | 0.952 | 1.483 | 0.882 | 1.416 | 0.967 | 1.490 | 0.899 | 1.422 | 0.933 | 1.477 | 0.861 | 1.411 |

gm/go at 0.5x, 1x and 2x, least over the 12 points

| candidate | 0.5x | at | 1x | at | 2x | at | replica ratio at 1x, least | greatest |
|---|---|---|---|---|---|---|---|---|
| d150_i12u0_w5_l1_t2u5 | 956 | ff_3.0V_125C | 1022 | ff_3.0V_125C | 706 | ff_3.0V_125C | 1.0601 | 1.0615 |
| d150_i12u0_w5_l1_t3 | 1527 | ff_3.0V_125C | 1513 | ff_3.0V_125C | 855 | ff_3.0V_125C | 1.0589 | 1.0606 |
| d150_i12u0_w7u5_l1u5_t2u5 | 1091 | ff_3.0V_125C | 1291 | ff_3.0V_125C | 1017 | ff_3.0V_125C | 1.0563 | 1.0592 |
| d150_i12u0_w7u5_l1u5_t3 | 1941 | ff_3.0V_125C | 2223 | ff_3.0V_125C | 1388 | ff_3.0V_125C | 1.0568 | 1.0592 |
| d150_i12u0_w6_l2_t2u5 | 3463 | ff_3.0V_125C | 3666 | ff_3.0V_125C | 1077 | ss_3.0V_125C | 1.0578 | 1.0600 |
| d150_i12u0_w6_l2_t3 | 6077 | ff_3.0V_125C | 4989 | ff_3.0V_125C | 315 | ss_3.0V_125C | 1.0576 | 1.0599 |
| d150_i12u0_w8_l2_t2u5 | 1862 | ff_3.0V_125C | 2313 | ff_3.0V_125C | 1586 | ff_3.0V_125C | 1.0571 | 1.0584 |
| d150_i12u0_w8_l2_t3 | 3547 | ff_3.0V_125C | 3837 | ff_3.0V_125C | 1657 | ss_3.0V_125C | 1.0577 | 1.0587 |
| d160_i12u0_w5_l1_t2u5 | 1015 | ff_3.0V_125C | 1085 | ff_3.0V_125C | 747 | ff_3.0V_125C | 1.0601 | 1.0615 |
| d160_i12u0_w5_l1_t3 | 1621 | ff_3.0V_125C | 1605 | ff_3.0V_125C | 906 | ff_3.0V_125C | 1.0589 | 1.0606 |
| d160_i12u0_w7u5_l1u5_t2u5 | 1158 | ff_3.0V_125C | 1370 | ff_3.0V_125C | 1077 | ff_3.0V_125C | 1.0563 | 1.0592 |
| d160_i12u0_w7u5_l1u5_t3 | 2060 | ff_3.0V_125C | 2359 | ff_3.0V_125C | 1470 | ff_3.0V_125C | 1.0568 | 1.0592 |
| d160_i12u0_w6_l2_t2u5 | 3676 | ff_3.0V_125C | 3890 | ff_3.0V_125C | 1144 | ss_3.0V_125C | 1.0578 | 1.0600 |
| d160_i12u0_w6_l2_t3 | 6450 | ff_3.0V_125C | 5293 | ff_3.0V_125C | 335 | ss_3.0V_125C | 1.0576 | 1.0599 |
| d160_i12u0_w8_l2_t2u5 | 1976 | ff_3.0V_125C | 2454 | ff_3.0V_125C | 1680 | ff_3.0V_125C | 1.0571 | 1.0584 |
| d160_i12u0_w8_l2_t3 | 3764 | ff_3.0V_125C | 4071 | ff_3.0V_125C | 1760 | ss_3.0V_125C | 1.0577 | 1.0587 |
| d173_i12u0_w5_l1_t2u5 | 1090 | ff_3.0V_125C | 1164 | ff_3.0V_125C | 801 | ff_3.0V_125C | 1.0601 | 1.0615 |
| d173_i12u0_w5_l1_t3 | 1740 | ff_3.0V_125C | 1723 | ff_3.0V_125C | 970 | ff_3.0V_125C | 1.0589 | 1.0606 |
| d173_i12u0_w7u5_l1u5_t2u5 | 1243 | ff_3.0V_125C | 1470 | ff_3.0V_125C | 1154 | ff_3.0V_125C | 1.0563 | 1.0592 |
| d173_i12u0_w7u5_l1u5_t3 | 2211 | ff_3.0V_125C | 2531 | ff_3.0V_125C | 1575 | ff_3.0V_125C | 1.0568 | 1.0592 |
| d173_i12u0_w6_l2_t2u5 | 3946 | ff_3.0V_125C | 4174 | ff_3.0V_125C | 1229 | ss_3.0V_125C | 1.0578 | 1.0600 |
| d173_i12u0_w6_l2_t3 | 6924 | ff_3.0V_125C | 5681 | ff_3.0V_125C | 360 | ss_3.0V_125C | 1.0576 | 1.0599 |
| d173_i12u0_w8_l2_t2u5 | 2122 | ff_3.0V_125C | 2633 | ff_3.0V_125C | 1800 | ff_3.0V_125C | 1.0571 | 1.0584 |
| d173_i12u0_w8_l2_t3 | 4041 | ff_3.0V_125C | 4370 | ff_3.0V_125C | 1892 | ss_3.0V_125C | 1.0577 | 1.0587 |
| t450_i12u0_w5_l1_t2u5 | 1374 | ff_3.0V_125C | 1574 | ff_3.0V_125C | 1171 | ff_3.0V_125C | 1.0601 | 1.0614 |
| t450_i12u0_w5_l1_t3 | 2194 | ff_3.0V_125C | 2321 | ff_3.0V_125C | 1414 | ff_3.0V_125C | 1.0589 | 1.0605 |
| t450_i12u0_w7u5_l1u5_t2u5 | 1571 | ff_3.0V_125C | 1995 | ff_3.0V_125C | 1696 | ff_3.0V_125C | 1.0563 | 1.0592 |
| t450_i12u0_w7u5_l1u5_t3 | 2796 | ff_3.0V_125C | 3420 | ff_3.0V_125C | 2299 | ff_3.0V_125C | 1.0568 | 1.0592 |
| t450_i12u0_w6_l2_t2u5 | 4987 | ff_3.0V_125C | 5634 | ff_3.0V_125C | 1879 | ss_3.0V_125C | 1.0578 | 1.0600 |
| t450_i12u0_w6_l2_t3 | 8699 | ff_3.0V_125C | 7630 | ff_3.0V_125C | 542 | ss_3.0V_125C | 1.0575 | 1.0599 |
| t450_i12u0_w8_l2_t2u5 | 2687 | ff_3.0V_125C | 3572 | ff_3.0V_125C | 2640 | ff_3.0V_125C | 1.0571 | 1.0584 |
| t450_i12u0_w8_l2_t3 | 5103 | ff_3.0V_125C | 5891 | ff_3.0V_125C | 2892 | ss_3.0V_125C | 1.0577 | 1.0587 |

Linear range at the trimmed bias and zero input (lin bench, worst over the input common modes; HD3 is printed only; * marks a bias held at the end of the reach)

| candidate | tt_3.3V_27C bias | peak ratio | fundamental (dB) | flatness (%) | HD3 (dBc) | limit (uA) | ff_5.5V_-40C bias | peak ratio | fundamental (dB) | flatness (%) | HD3 (dBc) | limit (uA) | ss_3.0V_125C bias | peak ratio | fundamental (dB) | flatness (%) | HD3 (dBc) | limit (uA) | ff_3.0V_-40C bias | peak ratio | fundamental (dB) | flatness (%) | HD3 (dBc) | limit (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| d150_i12u0_w5_l1_t2u5 | 1.000 | 2.041 | -0.10 | 3.07 | -43.3 | 24.4 | 0.671 | 1.641 | +1.21 | 7.30 | -28.8 | 17.1 | 1.728 | 2.202 | -0.33 | 2.17 | -39.4 | 32.6 | 0.679 | 1.624 | +1.05 | 5.56 | -29.5 | 16.9 |
| d150_i12u0_w5_l1_t3 | 1.000 | 2.046 | -0.10 | 2.98 | -42.9 | 24.4 | 0.679 | 1.658 | +1.23 | 7.25 | -28.6 | 17.2 | 1.723 | 2.205 | -0.33 | 2.11 | -39.4 | 32.8 | 0.679 | 1.628 | +1.06 | 5.62 | -29.4 | 16.9 |
| d150_i12u0_w7u5_l1u5_t2u5 | 1.000 | 2.041 | -0.10 | 3.09 | -43.3 | 24.4 | 0.671 | 1.640 | +1.21 | 7.28 | -28.8 | 17.1 | 1.728 | 2.202 | -0.33 | 2.19 | -39.4 | 32.6 | 0.679 | 1.624 | +1.05 | 5.55 | -29.5 | 16.9 |
| d150_i12u0_w7u5_l1u5_t3 | 1.000 | 2.047 | -0.09 | 2.98 | -42.9 | 24.4 | 0.680 | 1.660 | +1.23 | 7.28 | -28.6 | 17.3 | 1.722 | 2.206 | -0.33 | 2.11 | -39.4 | 32.8 | 0.678 | 1.627 | +1.06 | 5.62 | -29.4 | 16.9 |
| d150_i12u0_w6_l2_t2u5 | 1.000 | 2.045 | -0.10 | 2.99 | -43.3 | 24.3 | 0.686 | 1.664 | +1.21 | 6.89 | -28.6 | 17.3 | 1.725 | 2.198 | -0.34 | 2.13 | -39.3 | 31.6 | 0.678 | 1.627 | +1.05 | 5.44 | -29.5 | 16.8 |
| d150_i12u0_w6_l2_t3 | 1.000 | 2.046 | -0.10 | 2.97 | -43.3 | 24.3 | 0.688 | 1.666 | +1.20 | 6.64 | -28.7 | 17.3 | 1.724 | 2.199 | -0.33 | 2.12 | -39.3 | 31.9 | 0.678 | 1.628 | +1.06 | 5.39 | -29.5 | 16.8 |
| d150_i12u0_w8_l2_t2u5 | 1.000 | 2.044 | -0.10 | 3.03 | -43.2 | 24.4 | 0.679 | 1.655 | +1.22 | 7.20 | -28.7 | 17.2 | 1.725 | 2.202 | -0.33 | 2.14 | -39.3 | 32.4 | 0.678 | 1.626 | +1.05 | 5.53 | -29.5 | 16.8 |
| d150_i12u0_w8_l2_t3 | 1.000 | 2.047 | -0.10 | 2.97 | -43.1 | 24.4 | 0.685 | 1.666 | +1.22 | 6.94 | -28.6 | 17.3 | 1.722 | 2.204 | -0.33 | 2.09 | -39.4 | 32.6 | 0.678 | 1.628 | +1.06 | 5.51 | -29.4 | 16.8 |
| d160_i12u0_w5_l1_t2u5 | 1.000 | 1.935 | -0.17 | 3.40 | -46.2 | 24.5 | 0.672 | 1.546 | +1.08 | 6.52 | -29.9 | 17.1 | 1.733 | 2.157 | -0.36 | 2.26 | -38.5 | 34.1 | 0.680 | 1.532 | +0.92 | 4.79 | -30.6 | 16.9 |
| d160_i12u0_w5_l1_t3 | 1.000 | 1.940 | -0.16 | 3.31 | -45.7 | 24.5 | 0.680 | 1.562 | +1.10 | 6.51 | -29.6 | 17.3 | 1.728 | 2.160 | -0.36 | 2.20 | -38.5 | 34.0 | 0.680 | 1.535 | +0.94 | 4.86 | -30.5 | 16.9 |
| d160_i12u0_w7u5_l1u5_t2u5 | 1.000 | 1.935 | -0.17 | 3.43 | -46.3 | 24.5 | 0.672 | 1.545 | +1.07 | 6.49 | -29.9 | 17.1 | 1.733 | 2.157 | -0.36 | 2.28 | -38.5 | 34.1 | 0.680 | 1.531 | +0.92 | 4.78 | -30.6 | 16.9 |
| d160_i12u0_w7u5_l1u5_t3 | 1.000 | 1.940 | -0.16 | 3.31 | -45.7 | 24.5 | 0.681 | 1.565 | +1.11 | 6.54 | -29.6 | 17.3 | 1.727 | 2.161 | -0.36 | 2.19 | -38.5 | 34.0 | 0.679 | 1.535 | +0.93 | 4.86 | -30.5 | 16.9 |
| d160_i12u0_w6_l2_t2u5 | 1.000 | 1.939 | -0.17 | 3.32 | -46.2 | 24.5 | 0.686 | 1.568 | +1.09 | 6.16 | -29.6 | 17.3 | 1.731 | 2.153 | -0.37 | 2.22 | -38.4 | 32.9 | 0.679 | 1.534 | +0.92 | 4.68 | -30.6 | 16.9 |
| d160_i12u0_w6_l2_t3 | 1.000 | 1.940 | -0.17 | 3.29 | -46.2 | 24.5 | 0.689 | 1.570 | +1.07 | 5.89 | -29.6 | 17.3 | 1.730 | 2.155 | -0.37 | 2.21 | -38.4 | 33.2 | 0.679 | 1.535 | +0.93 | 4.63 | -30.6 | 16.9 |
| d160_i12u0_w8_l2_t2u5 | 1.000 | 1.938 | -0.17 | 3.36 | -46.1 | 24.5 | 0.680 | 1.560 | +1.09 | 6.45 | -29.7 | 17.2 | 1.730 | 2.157 | -0.36 | 2.23 | -38.5 | 33.8 | 0.679 | 1.533 | +0.92 | 4.77 | -30.6 | 16.9 |
| d160_i12u0_w8_l2_t3 | 1.000 | 1.941 | -0.17 | 3.29 | -45.9 | 24.5 | 0.686 | 1.570 | +1.10 | 6.20 | -29.5 | 17.3 | 1.727 | 2.159 | -0.36 | 2.18 | -38.5 | 33.9 | 0.679 | 1.535 | +0.93 | 4.75 | -30.5 | 16.9 |
| d173_i12u0_w5_l1_t2u5 | 1.000 | 1.813 | -0.25 | 3.83 | -52.7 | 24.6 | 0.673 | 1.440 | +0.90 | 5.52 | -31.5 | 17.1 | 1.739 | 2.102 | -0.40 | 2.38 | -37.6 | 35.2 | 0.681 | 1.427 | +0.75 | 3.81 | -32.4 | 17.0 |
| d173_i12u0_w5_l1_t3 | 1.000 | 1.818 | -0.25 | 3.72 | -51.7 | 24.6 | 0.680 | 1.455 | +0.93 | 5.56 | -31.1 | 17.3 | 1.734 | 2.105 | -0.40 | 2.31 | -37.6 | 35.2 | 0.681 | 1.431 | +0.77 | 3.89 | -32.3 | 16.9 |
| d173_i12u0_w7u5_l1u5_t2u5 | 1.000 | 1.813 | -0.25 | 3.85 | -52.8 | 24.6 | 0.672 | 1.439 | +0.90 | 5.49 | -31.5 | 17.1 | 1.740 | 2.102 | -0.40 | 2.39 | -37.6 | 35.2 | 0.681 | 1.427 | +0.75 | 3.80 | -32.4 | 16.9 |
| d173_i12u0_w7u5_l1u5_t3 | 1.000 | 1.818 | -0.24 | 3.73 | -51.7 | 24.6 | 0.681 | 1.457 | +0.94 | 5.60 | -31.1 | 17.3 | 1.733 | 2.106 | -0.40 | 2.30 | -37.6 | 35.1 | 0.680 | 1.430 | +0.77 | 3.89 | -32.3 | 16.9 |
| d173_i12u0_w6_l2_t2u5 | 1.000 | 1.817 | -0.25 | 3.73 | -52.6 | 24.6 | 0.687 | 1.461 | +0.92 | 5.21 | -31.1 | 17.3 | 1.737 | 2.099 | -0.40 | 2.33 | -37.5 | 34.5 | 0.680 | 1.430 | +0.76 | 3.71 | -32.4 | 16.9 |
| d173_i12u0_w6_l2_t3 | 1.000 | 1.818 | -0.25 | 3.71 | -52.5 | 24.6 | 0.690 | 1.462 | +0.91 | 4.94 | -31.1 | 17.3 | 1.736 | 2.100 | -0.40 | 2.32 | -37.5 | 34.8 | 0.680 | 1.431 | +0.76 | 3.66 | -32.3 | 16.9 |
| d173_i12u0_w8_l2_t2u5 | 1.000 | 1.816 | -0.25 | 3.78 | -52.5 | 24.6 | 0.680 | 1.453 | +0.92 | 5.48 | -31.3 | 17.3 | 1.737 | 2.102 | -0.40 | 2.34 | -37.6 | 35.1 | 0.680 | 1.429 | +0.76 | 3.80 | -32.4 | 16.9 |
| d173_i12u0_w8_l2_t3 | 1.000 | 1.818 | -0.25 | 3.71 | -52.0 | 24.6 | 0.687 | 1.462 | +0.93 | 5.26 | -31.0 | 17.4 | 1.733 | 2.104 | -0.40 | 2.28 | -37.6 | 35.1 | 0.680 | 1.431 | +0.76 | 3.78 | -32.3 | 16.9 |
| t450_i12u0_w5_l1_t2u5 | 1.000 | 1.415 | +1.37 | 17.57 | -34.5 | 24.8 | 0.752 | 1.216 | +2.02 | 44.63 | -35.7 | 19.1 | 1.482 | 1.853 | +0.51 | 3.41 | -36.5 | 36.3 | 0.771 | 1.219 | +2.00 | 43.40 | -36.4 | 19.1 |
| t450_i12u0_w5_l1_t3 | 1.000 | 1.418 | +1.39 | 17.64 | -34.3 | 24.8 | 0.759 | 1.227 | +2.08 | 45.00 | -36.7 | 19.2 | 1.479 | 1.855 | +0.52 | 3.39 | -36.3 | 36.3 | 0.770 | 1.222 | +2.02 | 43.54 | -36.6 | 19.1 |
| t450_i12u0_w7u5_l1u5_t2u5 | 1.000 | 1.415 | +1.37 | 17.59 | -34.5 | 24.8 | 0.752 | 1.216 | +2.02 | 44.59 | -35.6 | 19.0 | 1.482 | 1.853 | +0.51 | 3.43 | -36.5 | 36.3 | 0.771 | 1.219 | +2.00 | 43.41 | -36.4 | 19.1 |
| t450_i12u0_w7u5_l1u5_t3 | 1.000 | 1.419 | +1.39 | 17.67 | -34.3 | 24.8 | 0.760 | 1.229 | +2.09 | 45.14 | -36.8 | 19.2 | 1.478 | 1.855 | +0.52 | 3.39 | -36.3 | 36.3 | 0.770 | 1.222 | +2.02 | 43.57 | -36.6 | 19.1 |
| t450_i12u0_w6_l2_t2u5 | 1.000 | 1.419 | +1.38 | 17.50 | -34.3 | 24.8 | 0.766 | 1.231 | +2.08 | 44.61 | -37.2 | 19.2 | 1.479 | 1.855 | +0.49 | 3.22 | -36.8 | 36.2 | 0.770 | 1.222 | +2.01 | 43.37 | -36.6 | 19.0 |
| t450_i12u0_w6_l2_t3 | 1.000 | 1.419 | +1.39 | 17.44 | -34.3 | 24.8 | 0.768 | 1.232 | +2.08 | 44.15 | -37.5 | 19.2 | 1.478 | 1.858 | +0.50 | 3.22 | -36.6 | 36.2 | 0.770 | 1.223 | +2.02 | 43.31 | -36.7 | 19.0 |
| t450_i12u0_w8_l2_t2u5 | 1.000 | 1.418 | +1.38 | 17.61 | -34.4 | 24.8 | 0.759 | 1.226 | +2.06 | 44.87 | -36.5 | 19.2 | 1.480 | 1.855 | +0.50 | 3.34 | -36.6 | 36.2 | 0.770 | 1.221 | +2.01 | 43.45 | -36.5 | 19.1 |
| t450_i12u0_w8_l2_t3 | 1.000 | 1.419 | +1.39 | 17.54 | -34.3 | 24.8 | 0.765 | 1.232 | +2.10 | 44.70 | -37.3 | 19.2 | 1.478 | 1.856 | +0.51 | 3.31 | -36.4 | 36.2 | 0.770 | 1.223 | +2.02 | 43.46 | -36.6 | 19.1 |

Linear range about plus and minus the one-sigma offset at OTA3's input, at the same biases

| candidate | offset (mV) | tt_3.3V_27C peak ratio + | fundamental + (dB) | peak ratio - | fundamental - (dB) | ff_5.5V_-40C peak ratio + | fundamental + (dB) | peak ratio - | fundamental - (dB) | ss_3.0V_125C peak ratio + | fundamental + (dB) | peak ratio - | fundamental - (dB) | ff_3.0V_-40C peak ratio + | fundamental + (dB) | peak ratio - | fundamental - (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| d150_i12u0_w5_l1_t2u5 | 115.6 | 1.693 | +0.13 | 1.694 | +0.15 | 1.259 | +1.14 | 1.261 | +1.16 | 1.988 | -0.43 | 1.989 | -0.43 | 1.245 | +0.99 | 1.247 | +1.01 |
| d150_i12u0_w5_l1_t3 | 122.4 | 1.678 | +0.16 | 1.679 | +0.17 | 1.252 | +1.16 | 1.254 | +1.18 | 1.979 | -0.44 | 1.980 | -0.44 | 1.225 | +0.99 | 1.227 | +1.01 |
| d150_i12u0_w7u5_l1u5_t2u5 | 80.0 | 1.801 | -0.06 | 1.802 | +0.06 | 1.379 | +1.19 | 1.381 | +1.20 | 2.059 | -0.38 | 2.060 | -0.38 | 1.364 | +1.03 | 1.365 | +1.05 |
| d150_i12u0_w7u5_l1u5_t3 | 84.5 | 1.793 | +0.07 | 1.794 | +0.08 | 1.384 | +1.22 | 1.386 | +1.24 | 2.055 | -0.38 | 2.055 | -0.38 | 1.353 | +1.05 | 1.354 | +1.06 |
| d150_i12u0_w6_l2_t2u5 | 65.6 | 1.848 | -0.07 | 1.849 | -0.07 | 1.451 | +1.21 | 1.452 | +1.22 | 2.084 | -0.37 | 2.083 | -0.37 | 1.414 | +1.05 | 1.415 | +1.06 |
| d150_i12u0_w6_l2_t3 | 66.6 | 1.846 | -0.07 | 1.846 | -0.07 | 1.449 | +1.20 | 1.450 | +1.21 | 2.083 | -0.37 | 2.083 | -0.37 | 1.412 | +1.05 | 1.413 | +1.06 |
| d150_i12u0_w8_l2_t2u5 | 63.8 | 1.853 | -0.07 | 1.854 | -0.07 | 1.447 | +1.21 | 1.449 | +1.23 | 2.090 | -0.36 | 2.090 | -0.36 | 1.419 | +1.05 | 1.420 | +1.06 |
| d150_i12u0_w8_l2_t3 | 65.7 | 1.850 | -0.07 | 1.850 | -0.07 | 1.452 | +1.22 | 1.453 | +1.23 | 2.089 | -0.36 | 2.089 | -0.36 | 1.415 | +1.06 | 1.416 | +1.07 |
| d160_i12u0_w5_l1_t2u5 | 111.1 | 1.595 | -0.12 | 1.596 | -0.12 | 1.180 | +0.92 | 1.182 | +0.94 | 1.941 | -0.47 | 1.942 | -0.47 | 1.168 | +0.78 | 1.170 | +0.80 |
| d160_i12u0_w5_l1_t3 | 117.7 | 1.580 | -0.11 | 1.581 | -0.11 | 1.174 | +0.94 | 1.175 | +0.96 | 1.932 | -0.48 | 1.933 | -0.48 | 1.149 | +0.77 | 1.151 | +0.79 |
| d160_i12u0_w7u5_l1u5_t2u5 | 76.9 | 1.699 | -0.14 | 1.701 | -0.14 | 1.294 | +1.01 | 1.297 | +1.03 | 2.012 | -0.41 | 2.013 | -0.41 | 1.281 | +0.86 | 1.283 | +0.88 |
| d160_i12u0_w7u5_l1u5_t3 | 81.2 | 1.692 | -0.13 | 1.693 | -0.13 | 1.299 | +1.05 | 1.301 | +1.06 | 2.008 | -0.42 | 2.008 | -0.42 | 1.271 | +0.87 | 1.272 | +0.89 |
| d160_i12u0_w6_l2_t2u5 | 63.1 | 1.746 | -0.15 | 1.746 | -0.15 | 1.363 | +1.06 | 1.364 | +1.07 | 2.037 | -0.40 | 2.036 | -0.40 | 1.330 | +0.89 | 1.330 | +0.90 |
| d160_i12u0_w6_l2_t3 | 64.0 | 1.744 | -0.15 | 1.744 | -0.15 | 1.361 | +1.05 | 1.362 | +1.05 | 2.037 | -0.40 | 2.036 | -0.40 | 1.327 | +0.89 | 1.328 | +0.90 |
| d160_i12u0_w8_l2_t2u5 | 61.4 | 1.750 | -0.15 | 1.751 | -0.15 | 1.360 | +1.06 | 1.362 | +1.07 | 2.043 | -0.40 | 2.043 | -0.40 | 1.334 | +0.89 | 1.335 | +0.90 |
| d160_i12u0_w8_l2_t3 | 63.2 | 1.747 | -0.14 | 1.748 | -0.14 | 1.364 | +1.07 | 1.366 | +1.08 | 2.042 | -0.40 | 2.042 | -0.40 | 1.330 | +0.90 | 1.331 | +0.91 |
| d173_i12u0_w5_l1_t2u5 | 105.9 | 1.484 | -0.25 | 1.486 | -0.24 | 1.093 | +0.65 | 1.095 | +0.67 | 1.885 | -0.51 | 1.885 | -0.51 | 1.083 | +0.52 | 1.084 | +0.54 |
| d173_i12u0_w5_l1_t3 | 112.1 | 1.470 | -0.24 | 1.471 | -0.23 | 1.087 | +0.66 | 1.088 | +0.68 | 1.875 | -0.52 | 1.876 | -0.52 | 1.065 | +0.50 | 1.066 | +0.52 |
| d173_i12u0_w7u5_l1u5_t2u5 | 73.3 | 1.585 | -0.25 | 1.586 | -0.24 | 1.200 | +0.79 | 1.202 | +0.81 | 1.955 | -0.45 | 1.956 | -0.45 | 1.189 | +0.65 | 1.191 | +0.66 |
| d173_i12u0_w7u5_l1u5_t3 | 77.4 | 1.577 | -0.23 | 1.578 | -0.23 | 1.205 | +0.82 | 1.207 | +0.84 | 1.951 | -0.46 | 1.951 | -0.46 | 1.179 | +0.65 | 1.181 | +0.67 |
| d173_i12u0_w6_l2_t2u5 | 60.1 | 1.630 | -0.24 | 1.630 | -0.24 | 1.265 | +0.86 | 1.266 | +0.87 | 1.981 | -0.44 | 1.980 | -0.44 | 1.235 | +0.69 | 1.236 | +0.70 |
| d173_i12u0_w6_l2_t3 | 61.0 | 1.627 | -0.25 | 1.628 | -0.25 | 1.264 | +0.85 | 1.264 | +0.85 | 1.981 | -0.44 | 1.980 | -0.44 | 1.233 | +0.69 | 1.233 | +0.70 |
| d173_i12u0_w8_l2_t2u5 | 58.5 | 1.634 | -0.24 | 1.635 | -0.24 | 1.262 | +0.86 | 1.264 | +0.87 | 1.987 | -0.44 | 1.986 | -0.44 | 1.239 | +0.69 | 1.240 | +0.70 |
| d173_i12u0_w8_l2_t3 | 60.2 | 1.631 | -0.24 | 1.631 | -0.24 | 1.267 | +0.87 | 1.268 | +0.88 | 1.986 | -0.44 | 1.985 | -0.44 | 1.236 | +0.70 | 1.237 | +0.71 |
| t450_i12u0_w5_l1_t2u5 | 83.5 | 1.132 | +1.03 | 1.133 | +1.04 | 0.911 | +1.35 | 0.912 | +1.36 | 1.581 | +0.50 | 1.585 | +0.52 | 0.916 | +1.33 | 0.917 | +1.35 |
| t450_i12u0_w5_l1_t3 | 87.8 | 1.119 | +1.01 | 1.120 | +1.02 | 0.903 | +1.34 | 0.904 | +1.35 | 1.569 | +0.51 | 1.572 | +0.53 | 0.900 | +1.28 | 0.901 | +1.29 |
| t450_i12u0_w7u5_l1u5_t2u5 | 57.9 | 1.223 | +1.21 | 1.224 | +1.21 | 1.015 | +1.69 | 1.016 | +1.69 | 1.666 | +0.50 | 1.670 | +0.52 | 1.019 | +1.67 | 1.020 | +1.68 |
| t450_i12u0_w7u5_l1u5_t3 | 60.6 | 1.217 | +1.21 | 1.218 | +1.22 | 1.017 | +1.72 | 1.018 | +1.73 | 1.659 | +0.52 | 1.663 | +0.53 | 1.011 | +1.65 | 1.012 | +1.66 |
| t450_i12u0_w6_l2_t2u5 | 47.5 | 1.262 | +1.27 | 1.262 | +1.28 | 1.069 | +1.86 | 1.070 | +1.86 | 1.702 | +0.49 | 1.704 | +0.49 | 1.060 | +1.79 | 1.061 | +1.79 |
| t450_i12u0_w6_l2_t3 | 48.1 | 1.260 | +1.27 | 1.260 | +1.27 | 1.067 | +1.85 | 1.067 | +1.85 | 1.703 | +0.50 | 1.704 | +0.50 | 1.059 | +1.79 | 1.059 | +1.79 |
| t450_i12u0_w8_l2_t2u5 | 46.3 | 1.265 | +1.27 | 1.265 | +1.28 | 1.068 | +1.85 | 1.069 | +1.86 | 1.705 | +0.50 | 1.708 | +0.51 | 1.064 | +1.79 | 1.065 | +1.80 |
| t450_i12u0_w8_l2_t3 | 47.5 | 1.263 | +1.28 | 1.263 | +1.28 | 1.070 | +1.87 | 1.071 | +1.87 | 1.703 | +0.51 | 1.706 | +0.52 | 1.061 | +1.79 | 1.062 | +1.80 |

Section supply at Itune 2x (uA)

| candidate | I_ota | I_rep | bias cell | Itune | OTA1 | OTA2 | OTA3 | bias cell and ITUNE | section |
|---|---|---|---|---|---|---|---|---|---|
| d150_i12u0_w5_l1_t2u5 | 150.5 | 52.0 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d150_i12u0_w5_l1_t3 | 150.5 | 52.0 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.5 |
| d150_i12u0_w7u5_l1u5_t2u5 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d150_i12u0_w7u5_l1u5_t3 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d150_i12u0_w6_l2_t2u5 | 150.4 | 52.0 | 15.1 | 10.0 | 150.4 | 115.4 | 24.6 | 25.1 | 315.5 |
| d150_i12u0_w6_l2_t3 | 150.4 | 52.0 | 15.1 | 10.0 | 150.4 | 115.4 | 24.6 | 25.1 | 315.5 |
| d150_i12u0_w8_l2_t2u5 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d150_i12u0_w8_l2_t3 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d160_i12u0_w5_l1_t2u5 | 150.5 | 52.0 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d160_i12u0_w5_l1_t3 | 150.5 | 52.0 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d160_i12u0_w7u5_l1u5_t2u5 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d160_i12u0_w7u5_l1u5_t3 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d160_i12u0_w6_l2_t2u5 | 150.4 | 52.0 | 15.1 | 10.0 | 150.4 | 115.4 | 24.6 | 25.1 | 315.5 |
| d160_i12u0_w6_l2_t3 | 150.4 | 52.0 | 15.1 | 10.0 | 150.4 | 115.4 | 24.6 | 25.1 | 315.5 |
| d160_i12u0_w8_l2_t2u5 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d160_i12u0_w8_l2_t3 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d173_i12u0_w5_l1_t2u5 | 150.5 | 52.0 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d173_i12u0_w5_l1_t3 | 150.5 | 52.0 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d173_i12u0_w7u5_l1u5_t2u5 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d173_i12u0_w7u5_l1u5_t3 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d173_i12u0_w6_l2_t2u5 | 150.5 | 52.0 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.5 |
| d173_i12u0_w6_l2_t3 | 150.5 | 52.0 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.5 |
| d173_i12u0_w8_l2_t2u5 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| d173_i12u0_w8_l2_t3 | 150.5 | 52.1 | 15.1 | 10.0 | 150.5 | 115.4 | 24.6 | 25.1 | 315.6 |
| t450_i12u0_w5_l1_t2u5 | 149.3 | 51.6 | 15.1 | 10.0 | 149.3 | 114.5 | 24.4 | 25.1 | 313.4 |
| t450_i12u0_w5_l1_t3 | 149.3 | 51.6 | 15.1 | 10.0 | 149.3 | 114.5 | 24.4 | 25.1 | 313.4 |
| t450_i12u0_w7u5_l1u5_t2u5 | 149.4 | 51.7 | 15.1 | 10.0 | 149.4 | 114.5 | 24.4 | 25.1 | 313.4 |
| t450_i12u0_w7u5_l1u5_t3 | 149.3 | 51.7 | 15.1 | 10.0 | 149.3 | 114.5 | 24.4 | 25.1 | 313.4 |
| t450_i12u0_w6_l2_t2u5 | 149.3 | 51.6 | 15.1 | 10.0 | 149.3 | 114.5 | 24.4 | 25.1 | 313.3 |
| t450_i12u0_w6_l2_t3 | 149.3 | 51.6 | 15.1 | 10.0 | 149.3 | 114.5 | 24.4 | 25.1 | 313.3 |
| t450_i12u0_w8_l2_t2u5 | 149.4 | 51.7 | 15.1 | 10.0 | 149.4 | 114.5 | 24.4 | 25.1 | 313.4 |
| t450_i12u0_w8_l2_t3 | 149.4 | 51.7 | 15.1 | 10.0 | 149.4 | 114.5 | 24.4 | 25.1 | 313.4 |

MIM capacitance of one cap_mim_m3_1, 20 um x 20 um (fF; largest difference between candidates 0.0e+00)

| tt_3.3V_27C | tt_3.0V_-40C | tt_3.0V_125C | tt_5.5V_-40C | tt_5.5V_125C | ss_3.0V_-40C | ss_3.0V_125C | ss_5.5V_-40C | ss_5.5V_125C | ff_3.0V_-40C | ff_3.0V_125C | ff_5.5V_-40C | ff_5.5V_125C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 812.04 | 812.04 | 812.04 | 812.04 | 812.04 | 913.99 | 913.99 | 913.99 | 913.99 | 715.92 | 715.92 | 715.92 | 715.92 |

## Reading the results

No candidate meets every bar. The offset at VOUT decides most of it. Its sigma is 96 to 111 mV with 5/1 um mirrors, 67 to 77 mV with 7.5/1.5 um and 54 to 61 mV with the 2 um mirrors, against the 45 mV bar, and only the t450 triplet with 2 um mirrors comes under it (42.6 to 44.3 mV), because its gm per current is higher. The OTA3 mirror length moves it much less (69.1, 65.2 and 60.3 mV at 2, 3 and 4 um for the pick). Most of the offset comes from OTA1's replicas taken at the input that nulls OTA1's main output, where the errors of its output mirrors and its NMOS mirror show up as a difference of its diode currents that the replicas copy. For the pick that term alone is 54.6 mV at one sigma, against 22.9 mV from OTA2's replicas, 30.0 mV from OTA3 with its own mirror and 12.2 mV from OTA1's input offset. This breakdown was read back from the pick's run folders of the run above by a scratch script, and no tool of the project repeats it.

The triplet expands. t450's fundamental grows 2.0 to 2.1 dB and its gm moves by 45 % within 0.1 V, and its lag with 2 um mirrors is 1.46 to 1.54 degree. The doublets hold their flatness to 7.3 % or less everywhere. Their fundamental grows at the cold, fast point, most with the narrowest device (+1.21 to +1.24 dB for d150, +0.90 to +0.94 dB for d173, at ff, 5.5 V, -40 C), while a wider narrow device costs peak ratio about the offset (1.41 for d150, 1.33 for d160 and 1.24 for d173 at ff, 3.0 V, -40 C).

The mirror length trades lag for offset. With the doublets, 5/1 um mirrors lag under 0.35 degree and 2 um mirrors 0.93 to 1.10 degree. The PMOS top of the bias cell trades gm/go at half the bias against twice the bias. With 5/1 um mirrors neither top holds gm/go at 0.5x, and with 6/2 um mirrors the top at 3 leaves gm/go at 2x at 315 to 360, while 2.5 holds it at 1077 to 1229.

## Closest candidate

The closest candidate is d150_i12u0_w6_l2_t2u5, with two missed bars. Its fundamental grows 1.21 dB at the trimmed bias of ff, 5.5 V, -40 C at zero input and 1.22 dB about minus its one-sigma offset (6 of its 12 lin runs are over 1 dB), and the sigma of its VOUT offset is 60.3 mV with OTA3's mirror at 4 um. d150_i12u0_w8_l2_t3 also misses two bars, by a hair more (60.4 mV). sized/ota_do.tcl, sized/bias_tune.tcl and sized/ota_sum.tcl hold its records, with OTA3's NMOS mirror at 4 um.

| figure | d150_i12u0_w6_l2_t2u5 |
|---|---|
| gm at 1x, tt, 3.3 V, 27 C | 37.83 uS, alpha 0.625 |
| needed Itune | 0.678x (ff, 3.0 V, -40 C) to 1.737x (ss, 5.5 V, 125 C) |
| peak ratio | 1.414 at its worst (ff, 3.0 V, -40 C, about plus its offset) |
| fundamental | +1.22 dB at its worst (ff, 5.5 V, -40 C, about minus its offset) |
| flatness of gm to 0.1 V | 6.89 % at its worst (ff, 5.5 V, -40 C) |
| lag at 1 MHz | 0.953 degree at its worst (ff, 3.0 V, 125 C) |
| gm/go at 0.5x and 1x, at 2x | 3463, 1077 at their worst |
| sigma of gm1/gm2, worst Qd error of 40 | 1.64 %, 1.67 % |
| sigma of the VOUT offset | 60.3 mV (OTA3 mirror at 4 um), sigma of OTA3's input 65.6 mV |
| section supply estimate | 315.5 uA |

The direct run of its sample 13 wired as the section at DC gave -103.72 mV against -104.47 mV estimated, inside the 7.22 mV allowed, and the other samples of the deck kept their gm1 to 2.7e-11.

After extraction the cell misses row ota_lag by 0.0125 degree at ff, 3.0 V, 125 C and the rows of the linear range at 0.6x bias and -40 C, which are pending (ota_do, the double-output transconductor, section Figures).

## What the study does not cover

- Everything is on the schematic. The lag here has no junction or wiring capacitance, and the row ota_lag after extraction is the real check.
- Mismatch is run only at tt, 3.3 V and 27 C and only at 1x, not over the Itune range or the corners. The offset estimate takes the nodes of the section at 1.5 V and OTA3 as linear about zero input, and it is held against a direct run at one sample only.
- The lin runs about the offset use the full-size ota_do at OTA3's density, not ota_sum itself.
- The Qd error counts gm1/gm2 only. The mismatch of C1 and C2 and that of the Itune distribution are left out.
- The trim assumes that f0d goes as gm/C with one 20 um x 20 um MIM unit standing for C1 and C2.
- The linear range is read at four points only, at their needed Itune. The rows of the OTA hold it at 0.6x as well, and the section's own 1 MHz transient is still needed.
- No bar asks that every device be saturated. The saturation survey (Saturation survey of ota_do and bias_tune) finds the output cascodes and MCNMD short at twice the bias.
- Candidates share their random streams (the same seeds in the same instance order), so their mismatch figures are not independent draws, and the sigma of 200 samples has a standard error of about 5 %.

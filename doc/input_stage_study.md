# Input-stage study of ota_do

The input stage of ota_do decides how much gm the tail current buys, how far the input can swing before the output current compresses, and how gm follows Itune. In the section these pull against each other. A degenerated stage has a wider linear range but less gm per current, so gm/go falls, and its gm may follow Itune more weakly, so the trim range must be wider. The current per side and the width of the PMOS and NMOS mirrors then trade matching and gain at twice the bias against the supply current. This study runs every combination of five input stages, three currents per side and two mirror widths on the schematic, and picks one.

The report below comes from the run at commit f4ed5fa and was not re-run. Since then ota_do has handed its bias branches to the bias cell bias_tune and lost its triode stage. The tool at this commit builds every candidate as ota_do with a bias_tune scaled to it, at an Itune of the current per side over 2.4, and counts one bias cell and ITUNE in the section supply in place of each OTA's own bias. It no longer runs the triode stage, which leaves 45 candidates, so its figures would differ from those below. Only one candidate's decks at tt, 3.3 V, 27 C were run to check it.

## Candidates

The stages are listed in tools/input_stage_candidates.tcl with their groups at a reference current of 9.2 uA per side. Their netlists come from the stage topologies of the OTA netlist writer, and every stage shares the mirrors, cascodes and cascode biases of ota_do.

| stage | how it works | input devices at 9.2 uA (finger W x nf / L, um) |
|---|---|---|
| plain | one NMOS pair on one tail, no degeneration | 5 x 4 / 2 |
| doublet_n20 | two cross-coupled pairs, each on its own tail, with a wide device on one input and a narrow one on the other, so the two tanh curves are offset and their sum is flatter | wide 4.5 x 5 / 2, narrow 5 x 2 / 8 |
| doublet_n12 | the same doublet with a narrower narrow device | wide 4.5 x 5 / 2, narrow 3 x 2 / 8 |
| triplet | the doublet (narrow 2.5 x 2 / 8) with a third, balanced pair at its centre; the outer tails carry 0.8 and the centre tail 0.4 of the current per side | wide 4.5 x 5 / 2, narrow 2.5 x 2 / 8, centre 2 x 1 / 8 |
| triplet_c3 | the same triplet with 0.85 on the outer tails and 0.3 on the centre tail | as the triplet |
| triode | a plain pair whose sides have their own tails, joined by two NMOS in triode (4 x 1 / 4) whose gate is set by a diode fed from the PMOS bias | 5 x 2 / 2 |

Each stage is run at 9.2, 10.6 and 12 uA per side and with 3, 4 or 5 um mirrors, which gives 54 candidates. A candidate is named after its stage, current and mirror width, so doublet_n12_i10u6_w3 is the doublet_n12 stage at 10.6 uA per side with 3 um mirrors.

The tool builds each candidate's record from sized/ota_do.tcl. It drops the stage groups of that record (input, input_narrow, input_centre, tail, tail_centre, degen and degen_diode), puts in the groups of the candidate's stage and sets ibias to the current per side. Every other group is scaled with the current, so every current density stays where it is, except for the mirrors and the triode tops of the cascode biases.

| groups | at a current I per side |
|---|---|
| every stage group | W scaled by I over the reference current, by the finger count where it comes out whole and by the finger width otherwise, snapped to the 5 nm grid within 0.5 % |
| bias_n, bias_c, bias_p, vcp_diode, vcn_diode, cascode_p, cascode_n | the same, scaled by I over the ibias of sized/ota_do.tcl |
| mirror_p, mirror_n | finger W of the candidate's mirror width, one finger, L = 1 um, not scaled |
| vcp_top | W = 1 um, one finger, L = 20 um over the mirror width (4 um for 5 um mirrors), so the PMOS top device stays at a fifth of the mirror's W/L per unit current |
| vcn_top | W = 1 um, one finger, L = 32 um over the mirror width (6.4 um for 5 um mirrors), an eighth of the mirror's W/L, because the NMOS side has headroom to spare at 3.0 V and its mirror gains from the larger drain voltage |

replica_ratio and replica_trim are those of sized/ota_do.tcl. Each record is written to build/input_stage/NAME/record.tcl and read back through the record parser, so it is checked like a committed record, and its netlist is written beside it. sized/ is not touched.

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

    tclsh tools/input_stage_study.tcl -jobs 7

in the repository root on 2026-12-24, at commit f4ed5fa50668167f438b643462561a48307203a3 with no local changes. The 1458 ngspice runs took 729 s with seven at once. The models, options and header are those of the section What is measured.

Generated by tools/input_stage_study.tcl. Do not edit by hand; rerun the tool.

| item | value |
|---|---|
| command | `tclsh tools/input_stage_study.tcl -jobs 7` |
| date | 2026-12-24 02:36 UTC |
| commit | f4ed5fa50668167f438b643462561a48307203a3 |
| ngspice | 45, 1458 processes, at most 7 at once, one thread each, 729 s |
| models | $PDK_ROOT/sky130A/libs.tech/combined, ngbehavior=hsa, one thread |

Bars of the pick

| bar | limit | where |
|---|---|---|
| peak ratio | at least 1.400 | lin bench, least over the input common modes, at the 4 lin points |
| compression | at most 1.00 dB | lin bench, greatest over the input common modes, at the 4 lin points |
| needed Itune | 0.550 x to 1.800 x | Itune ratio that brings gm/C back to its value at tt, 3.3 V, 27 C, 12 points |
| lag at 1 MHz | at most 1.000 deg | phase of the output current at 1 MHz against 1 kHz, 12 points at 1x |
| gm/go at 0.5x and 1x | at least 2000 | 12 points at 0.5x and 1x |
| gm/go at 2x | at least 1000 | 12 points at 2x |
| sigma of gm1/gm2 | at most 2.60 % | 200 mismatch samples at tt, 3.3 V, 27 C |
| worst Qd error of 40 | at most 4.00 % | the first 40 of those samples, Qd = sqrt(gm1 C2/(gm2 C1)) |
| section supply estimate | at most 340.0 uA | from one OTA at tt, 3.3 V, 27 C at 2x |

Candidates

| candidate | stage | current per side (uA) | mirror W/L (um) | gm at 1x (uS) | alpha | Itune least | at | Itune greatest | at | worst lag (deg) | at | least gm/go 0.5x, 1x | at | least gm/go 2x | at | least peak ratio | at | worst compression (dB) | at | sigma gm1/gm2 (%) | worst Qd error (%) | sample | OTA at 1x (uA) | OTA at 2x (uA) | section at 2x (uA) | bars missed | passes |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plain_i9u2_w4 | plain | 9.2 | 4.0/1.0 | 145.48 | 0.749 | 0.624 | ff_5.5V_-40C | 1.705 | ss_3.0V_125C | 0.813 | ff_3.0V_125C | 7636 | ff_5.5V_125C at 0.5x | 4483 | ss_3.0V_125C at 2x | 0.292 | ff_5.5V_-40C | 8.91 | ff_5.5V_-40C | 2.44 | 2.69 | 31 (seed 2, pair 11) | 71.2 | 141.6 | 254.0 | 2 | no |
| plain_i9u2_w3 | plain | 9.2 | 3.0/1.0 | 145.37 | 0.749 | 0.626 | ff_5.5V_-40C | 1.710 | ss_3.0V_125C | 0.905 | ff_3.0V_125C | 9666 | ff_5.5V_-40C at 0.5x | 1229 | ss_3.0V_125C at 2x | 0.292 | ff_5.5V_-40C | 8.91 | ff_5.5V_-40C | 2.43 | 2.72 | 13 (seed 1, pair 13) | 71.2 | 141.6 | 254.0 | 2 | no |
| plain_i9u2_w5 | plain | 9.2 | 5.0/1.0 | 145.58 | 0.749 | 0.623 | ff_5.5V_-40C | 1.703 | ss_3.0V_125C | 0.791 | ff_3.0V_125C | 6316 | ff_5.5V_125C at 0.5x | 6278 | ss_3.0V_125C at 2x | 0.292 | ff_5.5V_-40C | 8.91 | ff_3.0V_-40C | 2.42 | 2.61 | 13 (seed 1, pair 13) | 71.2 | 141.7 | 254.1 | 2 | no |
| plain_i10u6_w4 | plain | 10.6 | 4.0/1.0 | 167.40 | 0.747 | 0.625 | ff_5.5V_-40C | 1.709 | ss_3.0V_125C | 0.852 | ff_3.0V_125C | 8851 | ff_5.5V_125C at 0.5x | 2789 | ss_3.0V_125C at 2x | 0.291 | ff_5.5V_-40C | 8.91 | ff_5.5V_-40C | 2.29 | 2.58 | 31 (seed 2, pair 11) | 82.1 | 163.3 | 291.2 | 2 | no |
| plain_i10u6_w3 | plain | 10.6 | 3.0/1.0 | 167.27 | 0.747 | 0.626 | ff_5.5V_-40C | 1.718 | ss_3.0V_125C | 0.992 | ff_5.5V_125C | 10870 | ff_5.5V_-40C at 0.5x | 642 | tt_3.0V_125C at 2x | 0.291 | ff_5.5V_-40C | 8.92 | ff_5.5V_-40C | 2.28 | 2.58 | 13 (seed 1, pair 13) | 82.1 | 163.3 | 291.2 | 3 | no |
| plain_i10u6_w5 | plain | 10.6 | 5.0/1.0 | 167.50 | 0.748 | 0.623 | ff_5.5V_-40C | 1.706 | ss_3.0V_125C | 0.803 | ff_3.0V_125C | 7274 | ff_5.5V_125C at 0.5x | 5647 | ss_3.0V_125C at 2x | 0.291 | ff_5.5V_-40C | 8.91 | ff_3.0V_-40C | 2.29 | 2.56 | 31 (seed 2, pair 11) | 82.1 | 163.3 | 291.3 | 2 | no |
| plain_i12u0_w4 | plain | 12.0 | 4.0/1.0 | 189.45 | 0.746 | 0.625 | ff_5.5V_-40C | 1.713 | ss_3.0V_125C | 0.902 | ff_3.0V_125C | 10007 | ff_5.5V_-40C at 0.5x | 1413 | ss_3.0V_125C at 2x | 0.291 | ff_5.5V_-40C | 8.92 | ff_5.5V_-40C | 2.17 | 2.46 | 31 (seed 2, pair 11) | 93.1 | 185.1 | 328.7 | 2 | no |
| plain_i12u0_w3 | plain | 12.0 | 3.0/1.0 | 189.31 | 0.745 | 0.626 | ff_5.5V_-40C | 1.725 | ss_3.0V_125C | 1.111 | ff_5.5V_125C | 11602 | ss_3.0V_125C at 1x | 407 | ff_3.0V_125C at 2x | 0.291 | ff_5.5V_-40C | 8.92 | ff_5.5V_-40C | 2.16 | 2.46 | 13 (seed 1, pair 13) | 93.1 | 185.1 | 328.7 | 4 | no |
| plain_i12u0_w5 | plain | 12.0 | 5.0/1.0 | 189.56 | 0.746 | 0.624 | ff_5.5V_-40C | 1.709 | ss_3.0V_125C | 0.827 | ff_3.0V_125C | 8188 | ff_5.5V_125C at 0.5x | 4343 | ss_3.0V_125C at 2x | 0.291 | ff_5.5V_-40C | 8.91 | ff_5.5V_-40C | 2.18 | 2.47 | 31 (seed 2, pair 11) | 93.1 | 185.2 | 328.7 | 2 | no |
| doublet_n20_i9u2_w4 | doublet | 9.2 | 4.0/1.0 | 51.25 | 0.804 | 0.822 | ff_3.0V_-40C | 1.406 | ss_5.5V_125C | 0.676 | ss_3.0V_125C | 2188 | ff_5.5V_-40C at 0.5x | 1815 | ss_3.0V_125C at 2x | 1.062 | ff_3.0V_-40C | 0.14 | ss_3.0V_125C | 2.84 | 2.45 | 8 (seed 1, pair 8) | 71.3 | 141.8 | 254.3 | 2 | no |
| doublet_n20_i9u2_w3 | doublet | 9.2 | 3.0/1.0 | 51.24 | 0.804 | 0.822 | ff_3.0V_-40C | 1.410 | ss_5.5V_125C | 0.758 | ss_3.0V_125C | 2594 | ff_5.5V_-40C at 0.5x | 499 | ss_3.0V_125C at 2x | 1.061 | ff_3.0V_-40C | 0.14 | ss_3.0V_125C | 2.82 | 2.42 | 8 (seed 1, pair 8) | 71.2 | 141.8 | 254.3 | 3 | no |
| doublet_n20_i9u2_w5 | doublet | 9.2 | 5.0/1.0 | 51.27 | 0.804 | 0.822 | ff_3.0V_-40C | 1.404 | ss_5.5V_125C | 0.653 | ss_3.0V_125C | 1915 | ff_5.5V_-40C at 0.5x | 2360 | ff_3.0V_125C at 2x | 1.062 | ff_3.0V_-40C | 0.13 | ss_3.0V_125C | 2.82 | 2.44 | 8 (seed 1, pair 8) | 71.3 | 141.8 | 254.4 | 3 | no |
| doublet_n20_i10u6_w4 | doublet | 10.6 | 4.0/1.0 | 60.21 | 0.796 | 0.813 | ff_5.5V_-40C | 1.420 | ss_5.5V_125C | 0.720 | ss_3.0V_125C | 2532 | ff_5.5V_-40C at 0.5x | 1142 | ss_3.0V_125C at 2x | 1.032 | ff_3.0V_-40C | 0.19 | ss_3.0V_125C | 2.65 | 2.31 | 8 (seed 1, pair 8) | 82.2 | 163.5 | 291.5 | 2 | no |
| doublet_n20_i10u6_w3 | doublet | 10.6 | 3.0/1.0 | 60.20 | 0.796 | 0.813 | ff_3.0V_-40C | 1.425 | ss_5.5V_125C | 0.848 | ss_3.0V_125C | 3027 | ff_5.5V_-40C at 0.5x | 244 | ff_3.0V_125C at 2x | 1.031 | ff_3.0V_-40C | 0.20 | ss_3.0V_125C | 2.63 | 2.28 | 8 (seed 1, pair 8) | 82.1 | 163.4 | 291.5 | 3 | no |
| doublet_n20_i10u6_w5 | doublet | 10.6 | 5.0/1.0 | 60.23 | 0.796 | 0.812 | ff_5.5V_-40C | 1.417 | ss_3.0V_125C | 0.674 | ss_3.0V_125C | 2213 | ff_5.5V_-40C at 0.5x | 2261 | ff_3.0V_125C at 2x | 1.032 | ff_3.0V_-40C | 0.19 | ss_3.0V_125C | 2.65 | 2.32 | 8 (seed 1, pair 8) | 82.2 | 163.5 | 291.6 | 2 | no |
| doublet_n20_i12u0_w4 | doublet | 12.0 | 4.0/1.0 | 68.44 | 0.794 | 0.812 | ff_5.5V_-40C | 1.423 | ss_5.5V_125C | 0.770 | ss_3.0V_125C | 2802 | ff_5.5V_-40C at 0.5x | 581 | ss_3.0V_125C at 2x | 1.027 | ff_3.0V_-40C | 0.21 | ss_3.0V_125C | 2.50 | 2.19 | 8 (seed 1, pair 8) | 93.1 | 185.3 | 329.1 | 2 | no |
| doublet_n20_i12u0_w3 | doublet | 12.0 | 3.0/1.0 | 68.42 | 0.794 | 0.812 | ff_3.0V_-40C | 1.432 | ss_5.5V_125C | 0.965 | ff_3.0V_125C | 3381 | ff_5.5V_-40C at 0.5x | 155 | ff_3.0V_125C at 2x | 1.027 | ff_3.0V_-40C | 0.22 | ss_3.0V_125C | 2.49 | 2.15 | 8 (seed 1, pair 8) | 93.1 | 185.3 | 329.0 | 2 | no |
| doublet_n20_i12u0_w5 | doublet | 12.0 | 5.0/1.0 | 68.45 | 0.794 | 0.811 | ff_5.5V_-40C | 1.420 | ss_5.5V_125C | 0.698 | ss_3.0V_125C | 2443 | ff_5.5V_-40C at 0.5x | 1782 | ss_3.0V_125C at 2x | 1.027 | ff_3.0V_-40C | 0.20 | ss_3.0V_125C | 2.51 | 2.21 | 8 (seed 1, pair 8) | 93.2 | 185.3 | 329.1 | 1 | no |
| doublet_n12_i9u2_w4 | doublet | 9.2 | 4.0/1.0 | 31.84 | 0.804 | 0.818 | ff_5.5V_-40C | 1.407 | ss_3.0V_125C | 0.477 | ss_3.0V_125C | 1370 | ff_5.5V_-40C at 0.5x | 1126 | ss_3.0V_125C at 2x | 1.674 | ff_3.0V_-40C | -0.61 | ss_3.0V_125C | 2.94 | 2.41 | 8 (seed 1, pair 8) | 71.3 | 141.8 | 254.3 | 2 | no |
| doublet_n12_i9u2_w3 | doublet | 9.2 | 3.0/1.0 | 31.83 | 0.804 | 0.819 | ff_5.5V_-40C | 1.409 | ss_5.5V_125C | 0.569 | ff_3.0V_125C | 1625 | ff_5.5V_-40C at 0.5x | 309 | ss_3.0V_125C at 2x | 1.674 | ff_3.0V_-40C | -0.60 | ss_3.0V_125C | 2.93 | 2.38 | 8 (seed 1, pair 8) | 71.2 | 141.7 | 254.2 | 3 | no |
| doublet_n12_i9u2_w5 | doublet | 9.2 | 5.0/1.0 | 31.86 | 0.803 | 0.816 | ff_5.5V_-40C | 1.407 | ss_3.0V_125C | 0.457 | ss_3.0V_125C | 1199 | ff_5.5V_-40C at 0.5x | 1478 | ff_3.0V_125C at 2x | 1.674 | ff_3.0V_-40C | -0.61 | ss_3.0V_125C | 2.92 | 2.39 | 8 (seed 1, pair 8) | 71.3 | 141.8 | 254.3 | 2 | no |
| doublet_n12_i10u6_w4 | doublet | 10.6 | 4.0/1.0 | 37.02 | 0.806 | 0.825 | ff_5.5V_-40C | 1.398 | ss_3.0V_125C | 0.520 | ss_3.0V_125C | 1528 | ff_5.5V_-40C at 0.5x | 713 | ss_3.0V_125C at 2x | 1.672 | ff_3.0V_-40C | -0.60 | ss_3.0V_125C | 2.76 | 2.27 | 8 (seed 1, pair 8) | 82.1 | 163.4 | 291.5 | 3 | no |
| doublet_n12_i10u6_w3 | doublet | 10.6 | 3.0/1.0 | 37.01 | 0.805 | 0.827 | ff_5.5V_-40C | 1.400 | ss_3.0V_125C | 0.667 | ff_3.0V_125C | 1828 | ff_5.5V_-40C at 0.5x | 153 | ff_3.0V_125C at 2x | 1.672 | ff_3.0V_-40C | -0.60 | ss_3.0V_125C | 2.74 | 2.23 | 8 (seed 1, pair 8) | 82.1 | 163.4 | 291.4 | 3 | no |
| doublet_n12_i10u6_w5 | doublet | 10.6 | 5.0/1.0 | 37.03 | 0.805 | 0.824 | ff_5.5V_-40C | 1.397 | ss_3.0V_125C | 0.477 | ss_3.0V_125C | 1336 | ff_5.5V_-40C at 0.5x | 1420 | ff_3.0V_125C at 2x | 1.672 | ff_3.0V_-40C | -0.61 | ss_3.0V_125C | 2.76 | 2.28 | 8 (seed 1, pair 8) | 82.2 | 163.5 | 291.5 | 2 | no |
| doublet_n12_i12u0_w4 | doublet | 12.0 | 4.0/1.0 | 41.74 | 0.812 | 0.840 | ff_3.0V_-40C | 1.380 | ss_5.5V_125C | 0.573 | ff_3.0V_125C | 1643 | ff_5.5V_-40C at 0.5x | 365 | ss_3.0V_125C at 2x | 1.699 | ff_3.0V_-40C | -0.63 | ss_3.0V_125C | 2.61 | 2.14 | 8 (seed 1, pair 8) | 93.1 | 185.3 | 329.0 | 3 | no |
| doublet_n12_i12u0_w3 | doublet | 12.0 | 3.0/1.0 | 41.74 | 0.811 | 0.840 | ff_3.0V_-40C | 1.387 | ss_5.5V_125C | 0.784 | ff_3.0V_125C | 1983 | ff_5.5V_-40C at 0.5x | 98 | ff_3.0V_125C at 2x | 1.699 | ff_3.0V_-40C | -0.62 | ss_3.0V_125C | 2.60 | 2.14 | 28 (seed 2, pair 8) | 93.1 | 185.2 | 328.9 | 3 | no |
| doublet_n12_i12u0_w5 | doublet | 12.0 | 5.0/1.0 | 41.75 | 0.812 | 0.839 | ff_5.5V_-40C | 1.378 | ss_5.5V_125C | 0.500 | ss_3.0V_125C | 1433 | ff_5.5V_-40C at 0.5x | 1119 | ss_3.0V_125C at 2x | 1.699 | ff_3.0V_-40C | -0.63 | ss_3.0V_125C | 2.62 | 2.16 | 8 (seed 1, pair 8) | 93.2 | 185.3 | 329.0 | 2 | no |
| triplet_i9u2_w4 | triplet | 9.2 | 4.0/1.0 | 33.91 | 0.716 | 0.722 | ff_5.5V_-40C | 1.540 | ss_3.0V_125C | 0.837 | ff_3.0V_125C | 1776 | ff_5.5V_-40C at 0.5x | 1212 | ss_3.0V_125C at 2x | 1.427 | ff_5.5V_-40C | -0.65 | ss_3.0V_125C | 2.84 | 2.61 | 11 (seed 1, pair 11) | 69.9 | 138.3 | 247.6 | 2 | no |
| triplet_i9u2_w3 | triplet | 9.2 | 3.0/1.0 | 33.90 | 0.716 | 0.723 | ff_5.5V_-40C | 1.543 | ss_3.0V_125C | 0.943 | ff_3.0V_125C | 2102 | ff_5.5V_-40C at 0.5x | 327 | ss_3.0V_125C at 2x | 1.426 | ff_5.5V_-40C | -0.64 | ss_3.0V_125C | 2.81 | 2.53 | 11 (seed 1, pair 11) | 69.9 | 138.3 | 247.6 | 2 | no |
| triplet_i9u2_w5 | triplet | 9.2 | 5.0/1.0 | 33.92 | 0.716 | 0.720 | ff_5.5V_-40C | 1.540 | ss_3.0V_125C | 0.806 | ff_3.0V_125C | 1558 | ff_5.5V_-40C at 0.5x | 1602 | ff_3.0V_125C at 2x | 1.427 | ff_3.0V_-40C | -0.65 | ss_3.0V_125C | 2.84 | 2.64 | 11 (seed 1, pair 11) | 69.9 | 138.3 | 247.7 | 2 | no |
| triplet_i10u6_w4 | triplet | 10.6 | 4.0/1.0 | 39.70 | 0.714 | 0.725 | ff_5.5V_-40C | 1.541 | ss_3.0V_125C | 0.879 | ff_3.0V_125C | 1976 | ff_5.5V_-40C at 0.5x | 751 | ss_3.0V_125C at 2x | 1.422 | ff_5.5V_-40C | -0.63 | ss_3.0V_125C | 2.63 | 2.41 | 11 (seed 1, pair 11) | 81.3 | 160.5 | 285.8 | 3 | no |
| triplet_i10u6_w3 | triplet | 10.6 | 3.0/1.0 | 39.68 | 0.714 | 0.726 | ff_5.5V_-40C | 1.547 | ss_3.0V_125C | 1.032 | ff_3.0V_125C | 2361 | ff_5.5V_-40C at 0.5x | 160 | ff_3.0V_125C at 2x | 1.422 | ff_5.5V_-40C | -0.62 | ss_3.0V_125C | 2.61 | 2.32 | 11 (seed 1, pair 11) | 81.2 | 160.4 | 285.7 | 3 | no |
| triplet_i10u6_w5 | triplet | 10.6 | 5.0/1.0 | 39.72 | 0.714 | 0.723 | ff_5.5V_-40C | 1.540 | ss_3.0V_125C | 0.821 | ff_3.0V_125C | 1728 | ff_5.5V_-40C at 0.5x | 1512 | ff_3.0V_125C at 2x | 1.422 | ff_5.5V_-40C | -0.63 | ss_3.0V_125C | 2.65 | 2.45 | 11 (seed 1, pair 11) | 81.3 | 160.5 | 285.8 | 2 | no |
| triplet_i12u0_w4 | triplet | 12.0 | 4.0/1.0 | 44.99 | 0.716 | 0.734 | ff_5.5V_-40C | 1.527 | ss_3.0V_125C | 0.932 | ff_3.0V_125C | 2150 | ff_5.5V_-40C at 0.5x | 379 | ss_3.0V_125C at 2x | 1.439 | ff_5.5V_-40C | -0.64 | ss_3.0V_125C | 2.48 | 2.25 | 11 (seed 1, pair 11) | 92.3 | 182.3 | 323.2 | 1 | no |
| triplet_i12u0_w3 | triplet | 12.0 | 3.0/1.0 | 44.97 | 0.716 | 0.736 | ff_5.5V_-40C | 1.535 | ss_3.0V_125C | 1.148 | ff_3.0V_125C | 2594 | ff_5.5V_-40C at 0.5x | 102 | ff_3.0V_125C at 2x | 1.440 | ff_5.5V_-40C | -0.63 | ss_3.0V_125C | 2.46 | 2.16 | 11 (seed 1, pair 11) | 92.3 | 182.2 | 323.1 | 2 | no |
| triplet_i12u0_w5 | triplet | 12.0 | 5.0/1.0 | 45.01 | 0.716 | 0.733 | ff_5.5V_-40C | 1.525 | ss_3.0V_125C | 0.848 | ff_3.0V_125C | 1876 | ff_5.5V_-40C at 0.5x | 1177 | ss_3.0V_125C at 2x | 1.440 | ff_5.5V_-40C | -0.65 | ss_3.0V_125C | 2.50 | 2.30 | 11 (seed 1, pair 11) | 92.3 | 182.3 | 323.2 | 1 | no |
| triplet_c3_i9u2_w4 | triplet | 9.2 | 4.0/1.0 | 33.38 | 0.735 | 0.735 | ff_5.5V_-40C | 1.515 | ss_3.0V_125C | 0.831 | ff_3.0V_125C | 1689 | ff_5.5V_-40C at 0.5x | 1175 | ss_3.0V_125C at 2x | 1.470 | ff_3.0V_-40C | -0.59 | ss_3.0V_125C | 2.85 | 2.60 | 11 (seed 1, pair 11) | 70.2 | 139.5 | 249.8 | 2 | no |
| triplet_c3_i9u2_w3 | triplet | 9.2 | 3.0/1.0 | 33.37 | 0.735 | 0.736 | ff_5.5V_-40C | 1.517 | ss_3.0V_125C | 0.937 | ff_3.0V_125C | 2000 | ff_5.5V_-40C at 0.5x | 319 | ss_3.0V_125C at 2x | 1.470 | ff_3.0V_-40C | -0.59 | ss_3.0V_125C | 2.83 | 2.52 | 11 (seed 1, pair 11) | 70.2 | 139.4 | 249.8 | 2 | no |
| triplet_c3_i9u2_w5 | triplet | 9.2 | 5.0/1.0 | 33.40 | 0.735 | 0.733 | ff_5.5V_-40C | 1.514 | ss_3.0V_125C | 0.801 | ff_3.0V_125C | 1480 | ff_5.5V_-40C at 0.5x | 1558 | ff_3.0V_125C at 2x | 1.470 | ff_3.0V_-40C | -0.60 | ss_3.0V_125C | 2.85 | 2.63 | 11 (seed 1, pair 11) | 70.3 | 139.5 | 249.9 | 2 | no |
| triplet_c3_i10u6_w4 | triplet | 10.6 | 4.0/1.0 | 38.91 | 0.735 | 0.738 | ff_5.5V_-40C | 1.513 | ss_3.0V_125C | 0.876 | ff_3.0V_125C | 1889 | ff_5.5V_-40C at 0.5x | 734 | ss_3.0V_125C at 2x | 1.464 | ff_5.5V_-40C | -0.57 | ss_3.0V_125C | 2.66 | 2.42 | 11 (seed 1, pair 11) | 81.2 | 161.2 | 287.1 | 3 | no |
| triplet_c3_i10u6_w3 | triplet | 10.6 | 3.0/1.0 | 38.89 | 0.735 | 0.740 | ff_5.5V_-40C | 1.518 | ss_3.0V_125C | 1.030 | ff_3.0V_125C | 2257 | ff_5.5V_-40C at 0.5x | 158 | ff_3.0V_125C at 2x | 1.464 | ff_5.5V_-40C | -0.57 | ss_3.0V_125C | 2.64 | 2.33 | 11 (seed 1, pair 11) | 81.2 | 161.1 | 287.1 | 3 | no |
| triplet_c3_i10u6_w5 | triplet | 10.6 | 5.0/1.0 | 38.93 | 0.735 | 0.737 | ff_5.5V_-40C | 1.512 | ss_3.0V_125C | 0.818 | ff_3.0V_125C | 1652 | ff_5.5V_-40C at 0.5x | 1482 | ff_3.0V_125C at 2x | 1.464 | ff_5.5V_-40C | -0.58 | ss_3.0V_125C | 2.67 | 2.46 | 11 (seed 1, pair 11) | 81.2 | 161.2 | 287.2 | 2 | no |
| triplet_c3_i12u0_w4 | triplet | 12.0 | 4.0/1.0 | 44.05 | 0.737 | 0.748 | ff_5.5V_-40C | 1.499 | ss_3.0V_125C | 0.931 | ff_3.0V_125C | 2053 | ff_5.5V_-40C at 0.5x | 372 | ss_3.0V_125C at 2x | 1.482 | ff_5.5V_-40C | -0.59 | ss_3.0V_125C | 2.51 | 2.26 | 11 (seed 1, pair 11) | 92.2 | 182.9 | 324.4 | 1 | no |
| triplet_c3_i12u0_w3 | triplet | 12.0 | 3.0/1.0 | 44.03 | 0.737 | 0.750 | ff_5.5V_-40C | 1.506 | ss_3.0V_125C | 1.148 | ff_3.0V_125C | 2477 | ff_5.5V_-40C at 0.5x | 100 | ff_3.0V_125C at 2x | 1.483 | ff_5.5V_-40C | -0.58 | ss_3.0V_125C | 2.49 | 2.17 | 11 (seed 1, pair 11) | 92.2 | 182.8 | 324.4 | 2 | no |
| triplet_c3_i12u0_w5 | triplet | 12.0 | 5.0/1.0 | 44.06 | 0.737 | 0.747 | ff_5.5V_-40C | 1.498 | ss_3.0V_125C | 0.846 | ff_3.0V_125C | 1791 | ff_5.5V_-40C at 0.5x | 1152 | ss_3.0V_125C at 2x | 1.483 | ff_5.5V_-40C | -0.59 | ss_3.0V_125C | 2.53 | 2.32 | 11 (seed 1, pair 11) | 92.2 | 182.9 | 324.5 | 1 | no |
| triode_i9u2_w4 | triode | 9.2 | 4.0/1.0 | 38.18 | 0.571 | 0.532 | ff_5.5V_-40C | 1.955 | ss_3.0V_125C | 0.722 | ff_3.0V_125C | 2437 | ff_5.5V_125C at 0.5x | 1075 | ss_3.0V_125C at 2x | 0.949 | ff_5.5V_-40C | 1.03 | ff_5.5V_-40C | 2.95 | 3.14 | 36 (seed 2, pair 16) | 73.5 | 145.5 | 263.0 | 4 | no |
| triode_i9u2_w3 | triode | 9.2 | 3.0/1.0 | 38.16 | 0.571 | 0.534 | ff_5.5V_-40C | 1.965 | ss_3.0V_125C | 0.814 | ff_5.5V_125C | 2984 | ff_5.5V_-40C at 0.5x | 295 | ss_3.0V_125C at 2x | 0.950 | ff_5.5V_-40C | 1.03 | ff_5.5V_-40C | 2.94 | 3.12 | 36 (seed 2, pair 16) | 73.5 | 145.5 | 262.9 | 5 | no |
| triode_i9u2_w5 | triode | 9.2 | 5.0/1.0 | 38.20 | 0.571 | 0.530 | ff_5.5V_-40C | 1.952 | ss_3.0V_125C | 0.706 | ff_3.0V_125C | 2018 | ff_5.5V_125C at 0.5x | 1484 | ff_3.0V_125C at 2x | 0.948 | ff_5.5V_-40C | 1.02 | ff_5.5V_-40C | 2.94 | 3.14 | 36 (seed 2, pair 16) | 73.5 | 145.6 | 263.0 | 4 | no |
| triode_i10u6_w4 | triode | 10.6 | 4.0/1.0 | 43.94 | 0.571 | 0.535 | ff_5.5V_-40C | 1.949 | ss_3.0V_125C | 0.759 | ff_5.5V_125C | 2799 | ff_5.5V_-40C at 0.5x | 673 | ss_3.0V_125C at 2x | 0.953 | ff_5.5V_-40C | 1.02 | ff_5.5V_-40C | 2.77 | 2.94 | 36 (seed 2, pair 16) | 84.7 | 167.7 | 301.4 | 5 | no |
| triode_i10u6_w3 | triode | 10.6 | 3.0/1.0 | 43.92 | 0.571 | 0.536 | ff_5.5V_-40C | 1.961 | ss_3.0V_125C | 0.901 | ff_5.5V_125C | 3282 | ss_3.0V_125C at 1x | 152 | ff_3.0V_125C at 2x | 0.954 | ff_5.5V_-40C | 1.02 | ff_5.5V_-40C | 2.76 | 2.90 | 36 (seed 2, pair 16) | 84.7 | 167.7 | 301.4 | 5 | no |
| triode_i10u6_w5 | triode | 10.6 | 5.0/1.0 | 43.96 | 0.571 | 0.533 | ff_5.5V_-40C | 1.944 | ss_3.0V_125C | 0.715 | ff_3.0V_125C | 2330 | ff_5.5V_125C at 0.5x | 1363 | ss_3.0V_125C at 2x | 0.952 | ff_5.5V_-40C | 1.01 | ff_5.5V_-40C | 2.77 | 2.95 | 36 (seed 2, pair 16) | 84.7 | 167.8 | 301.5 | 4 | no |
| triode_i12u0_w4 | triode | 12.0 | 4.0/1.0 | 49.69 | 0.570 | 0.535 | ff_5.5V_-40C | 1.950 | ss_3.0V_125C | 0.811 | ff_5.5V_125C | 3081 | ff_5.5V_-40C at 0.5x | 343 | ss_3.0V_125C at 2x | 0.952 | ff_5.5V_-40C | 1.02 | ff_5.5V_-40C | 2.62 | 2.76 | 36 (seed 2, pair 16) | 95.9 | 190.0 | 340.0 | 6 | no |
| triode_i12u0_w3 | triode | 12.0 | 3.0/1.0 | 49.67 | 0.570 | 0.536 | ff_5.5V_-40C | 1.963 | ss_3.0V_125C | 1.020 | ff_5.5V_125C | 3081 | ss_3.0V_125C at 1x | 97 | ff_3.0V_125C at 2x | 0.953 | ff_5.5V_-40C | 1.02 | ff_5.5V_-40C | 2.61 | 2.72 | 36 (seed 2, pair 16) | 95.9 | 190.0 | 340.0 | 6 | no |
| triode_i12u0_w5 | triode | 12.0 | 5.0/1.0 | 49.71 | 0.570 | 0.533 | ff_5.5V_-40C | 1.942 | ss_3.0V_125C | 0.736 | ff_3.0V_125C | 2628 | ff_5.5V_125C at 0.5x | 1054 | ss_3.0V_125C at 2x | 0.951 | ff_5.5V_-40C | 1.02 | ff_5.5V_-40C | 2.63 | 2.78 | 36 (seed 2, pair 16) | 95.9 | 190.1 | 340.1 | 5 | no |

No candidate meets every bar. Closest: triplet_i12u0_w5, with the fewest missed bars and then the smallest worst shortfall: gm/go at 0.5x and 1x 1876 at ff_5.5V_-40C at 0.5x (1 of 24 points), bar at least 2000.

Why the others lost

| candidate | reason |
|---|---|
| plain_i9u2_w4 | peak ratio 0.292 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.91 dB at ff_5.5V_-40C (4 of 4 points), bar at most 1.00 dB |
| plain_i9u2_w3 | peak ratio 0.292 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.91 dB at ff_5.5V_-40C (4 of 4 points), bar at most 1.00 dB |
| plain_i9u2_w5 | peak ratio 0.292 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.91 dB at ff_3.0V_-40C (4 of 4 points), bar at most 1.00 dB |
| plain_i10u6_w4 | peak ratio 0.291 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.91 dB at ff_5.5V_-40C (4 of 4 points), bar at most 1.00 dB |
| plain_i10u6_w3 | peak ratio 0.291 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.92 dB at ff_5.5V_-40C (4 of 4 points), bar at most 1.00 dB; gm/go at 2x 642 at tt_3.0V_125C at 2x (3 of 12 points), bar at least 1000 |
| plain_i10u6_w5 | peak ratio 0.291 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.91 dB at ff_3.0V_-40C (4 of 4 points), bar at most 1.00 dB |
| plain_i12u0_w4 | peak ratio 0.291 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.92 dB at ff_5.5V_-40C (4 of 4 points), bar at most 1.00 dB |
| plain_i12u0_w3 | peak ratio 0.291 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.92 dB at ff_5.5V_-40C (4 of 4 points), bar at most 1.00 dB; lag at 1 MHz 1.111 deg at ff_5.5V_125C (6 of 12 points), bar at most 1.000 deg; gm/go at 2x 407 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000 |
| plain_i12u0_w5 | peak ratio 0.291 at ff_5.5V_-40C (4 of 4 points), bar at least 1.400; compression 8.91 dB at ff_5.5V_-40C (4 of 4 points), bar at most 1.00 dB |
| doublet_n20_i9u2_w4 | peak ratio 1.062 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400; sigma of gm1/gm2 2.84 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n20_i9u2_w3 | peak ratio 1.061 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400; gm/go at 2x 499 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.82 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n20_i9u2_w5 | peak ratio 1.062 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400; gm/go at 0.5x and 1x 1915 at ff_5.5V_-40C at 0.5x (1 of 24 points), bar at least 2000; sigma of gm1/gm2 2.82 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n20_i10u6_w4 | peak ratio 1.032 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400; sigma of gm1/gm2 2.65 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n20_i10u6_w3 | peak ratio 1.031 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400; gm/go at 2x 244 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.63 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n20_i10u6_w5 | peak ratio 1.032 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400; sigma of gm1/gm2 2.65 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n20_i12u0_w4 | peak ratio 1.027 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400; gm/go at 2x 581 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000 |
| doublet_n20_i12u0_w3 | peak ratio 1.027 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400; gm/go at 2x 155 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000 |
| doublet_n20_i12u0_w5 | peak ratio 1.027 at ff_3.0V_-40C (3 of 4 points), bar at least 1.400 |
| doublet_n12_i9u2_w4 | gm/go at 0.5x and 1x 1370 at ff_5.5V_-40C at 0.5x (7 of 24 points), bar at least 2000; sigma of gm1/gm2 2.94 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n12_i9u2_w3 | gm/go at 0.5x and 1x 1625 at ff_5.5V_-40C at 0.5x (2 of 24 points), bar at least 2000; gm/go at 2x 309 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.93 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n12_i9u2_w5 | gm/go at 0.5x and 1x 1199 at ff_5.5V_-40C at 0.5x (8 of 24 points), bar at least 2000; sigma of gm1/gm2 2.92 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n12_i10u6_w4 | gm/go at 0.5x and 1x 1528 at ff_5.5V_-40C at 0.5x (4 of 24 points), bar at least 2000; gm/go at 2x 713 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.76 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n12_i10u6_w3 | gm/go at 0.5x and 1x 1828 at ff_5.5V_-40C at 0.5x (1 of 24 points), bar at least 2000; gm/go at 2x 153 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.74 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n12_i10u6_w5 | gm/go at 0.5x and 1x 1336 at ff_5.5V_-40C at 0.5x (7 of 24 points), bar at least 2000; sigma of gm1/gm2 2.76 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n12_i12u0_w4 | gm/go at 0.5x and 1x 1643 at ff_5.5V_-40C at 0.5x (2 of 24 points), bar at least 2000; gm/go at 2x 365 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.61 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n12_i12u0_w3 | gm/go at 0.5x and 1x 1983 at ff_5.5V_-40C at 0.5x (1 of 24 points), bar at least 2000; gm/go at 2x 98 at ff_3.0V_125C at 2x (4 of 12 points), bar at least 1000; sigma of gm1/gm2 2.60 % at tt_3.3V_27C, bar at most 2.60 % |
| doublet_n12_i12u0_w5 | gm/go at 0.5x and 1x 1433 at ff_5.5V_-40C at 0.5x (4 of 24 points), bar at least 2000; sigma of gm1/gm2 2.62 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_i9u2_w4 | gm/go at 0.5x and 1x 1776 at ff_5.5V_-40C at 0.5x (3 of 24 points), bar at least 2000; sigma of gm1/gm2 2.84 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_i9u2_w3 | gm/go at 2x 327 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.81 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_i9u2_w5 | gm/go at 0.5x and 1x 1558 at ff_5.5V_-40C at 0.5x (7 of 24 points), bar at least 2000; sigma of gm1/gm2 2.84 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_i10u6_w4 | gm/go at 0.5x and 1x 1976 at ff_5.5V_-40C at 0.5x (1 of 24 points), bar at least 2000; gm/go at 2x 751 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.63 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_i10u6_w3 | lag at 1 MHz 1.032 deg at ff_3.0V_125C (3 of 12 points), bar at most 1.000 deg; gm/go at 2x 160 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.61 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_i10u6_w5 | gm/go at 0.5x and 1x 1728 at ff_5.5V_-40C at 0.5x (3 of 24 points), bar at least 2000; sigma of gm1/gm2 2.65 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_i12u0_w4 | gm/go at 2x 379 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000 |
| triplet_i12u0_w3 | lag at 1 MHz 1.148 deg at ff_3.0V_125C (6 of 12 points), bar at most 1.000 deg; gm/go at 2x 102 at ff_3.0V_125C at 2x (4 of 12 points), bar at least 1000 |
| triplet_c3_i9u2_w4 | gm/go at 0.5x and 1x 1689 at ff_5.5V_-40C at 0.5x (4 of 24 points), bar at least 2000; sigma of gm1/gm2 2.85 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_c3_i9u2_w3 | gm/go at 2x 319 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.83 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_c3_i9u2_w5 | gm/go at 0.5x and 1x 1480 at ff_5.5V_-40C at 0.5x (7 of 24 points), bar at least 2000; sigma of gm1/gm2 2.85 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_c3_i10u6_w4 | gm/go at 0.5x and 1x 1889 at ff_5.5V_-40C at 0.5x (1 of 24 points), bar at least 2000; gm/go at 2x 734 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.66 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_c3_i10u6_w3 | lag at 1 MHz 1.030 deg at ff_3.0V_125C (1 of 12 points), bar at most 1.000 deg; gm/go at 2x 158 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.64 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_c3_i10u6_w5 | gm/go at 0.5x and 1x 1652 at ff_5.5V_-40C at 0.5x (5 of 24 points), bar at least 2000; sigma of gm1/gm2 2.67 % at tt_3.3V_27C, bar at most 2.60 % |
| triplet_c3_i12u0_w4 | gm/go at 2x 372 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000 |
| triplet_c3_i12u0_w3 | lag at 1 MHz 1.148 deg at ff_3.0V_125C (6 of 12 points), bar at most 1.000 deg; gm/go at 2x 100 at ff_3.0V_125C at 2x (4 of 12 points), bar at least 1000 |
| triplet_c3_i12u0_w5 | gm/go at 0.5x and 1x 1791 at ff_5.5V_-40C at 0.5x (2 of 24 points), bar at least 2000 |
| triode_i9u2_w4 | peak ratio 0.949 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.03 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.955 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; sigma of gm1/gm2 2.95 % at tt_3.3V_27C, bar at most 2.60 % |
| triode_i9u2_w3 | peak ratio 0.950 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.03 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.965 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; gm/go at 2x 295 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.94 % at tt_3.3V_27C, bar at most 2.60 % |
| triode_i9u2_w5 | peak ratio 0.948 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.02 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.952 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; sigma of gm1/gm2 2.94 % at tt_3.3V_27C, bar at most 2.60 % |
| triode_i10u6_w4 | peak ratio 0.953 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.02 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.949 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; gm/go at 2x 673 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.77 % at tt_3.3V_27C, bar at most 2.60 % |
| triode_i10u6_w3 | peak ratio 0.954 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.02 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.961 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; gm/go at 2x 152 at ff_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.76 % at tt_3.3V_27C, bar at most 2.60 % |
| triode_i10u6_w5 | peak ratio 0.952 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.01 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.944 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; sigma of gm1/gm2 2.77 % at tt_3.3V_27C, bar at most 2.60 % |
| triode_i12u0_w4 | peak ratio 0.952 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.02 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.950 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; gm/go at 2x 343 at ss_3.0V_125C at 2x (3 of 12 points), bar at least 1000; sigma of gm1/gm2 2.62 % at tt_3.3V_27C, bar at most 2.60 %; section supply estimate 340.0 uA at tt_3.3V_27C, bar at most 340.0 uA |
| triode_i12u0_w3 | peak ratio 0.953 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.02 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.963 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; lag at 1 MHz 1.020 deg at ff_5.5V_125C (1 of 12 points), bar at most 1.000 deg; gm/go at 2x 97 at ff_3.0V_125C at 2x (4 of 12 points), bar at least 1000; sigma of gm1/gm2 2.61 % at tt_3.3V_27C, bar at most 2.60 % |
| triode_i12u0_w5 | peak ratio 0.951 at ff_5.5V_-40C (2 of 4 points), bar at least 1.400; compression 1.02 dB at ff_5.5V_-40C (1 of 4 points), bar at most 1.00 dB; needed Itune 1.942 x at ss_3.0V_125C (3 of 12 points), bar 0.550 x to 1.800 x; sigma of gm1/gm2 2.63 % at tt_3.3V_27C, bar at most 2.60 %; section supply estimate 340.1 uA at tt_3.3V_27C, bar at most 340.0 uA |

Needed Itune ratio at each point (< and > mark a ratio out of the 0.5 to 2 reach)

| candidate | tt_3.0V_-40C | tt_3.0V_125C | tt_5.5V_-40C | tt_5.5V_125C | ss_3.0V_-40C | ss_3.0V_125C | ss_5.5V_-40C | ss_5.5V_125C | ff_3.0V_-40C | ff_3.0V_125C | ff_5.5V_-40C | ff_5.5V_125C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plain_i9u2_w4 | 0.747 | 1.416 | 0.737 | 1.400 | 0.878 | 1.705 | 0.867 | 1.685 | 0.633 | 1.176 | 0.624 | 1.163 |
| plain_i9u2_w3 | 0.747 | 1.418 | 0.739 | 1.405 | 0.878 | 1.710 | 0.869 | 1.693 | 0.633 | 1.177 | 0.626 | 1.166 |
| plain_i9u2_w5 | 0.747 | 1.415 | 0.736 | 1.397 | 0.878 | 1.703 | 0.866 | 1.682 | 0.633 | 1.176 | 0.623 | 1.160 |
| plain_i10u6_w4 | 0.746 | 1.418 | 0.738 | 1.404 | 0.877 | 1.709 | 0.868 | 1.690 | 0.632 | 1.178 | 0.625 | 1.166 |
| plain_i10u6_w3 | 0.746 | 1.423 | 0.739 | 1.410 | 0.877 | 1.718 | 0.869 | 1.703 | 0.632 | 1.179 | 0.626 | 1.170 |
| plain_i10u6_w5 | 0.746 | 1.417 | 0.736 | 1.400 | 0.877 | 1.706 | 0.866 | 1.685 | 0.632 | 1.177 | 0.623 | 1.163 |
| plain_i12u0_w4 | 0.746 | 1.421 | 0.738 | 1.407 | 0.877 | 1.713 | 0.868 | 1.695 | 0.632 | 1.179 | 0.625 | 1.168 |
| plain_i12u0_w3 | 0.746 | 1.429 | 0.739 | 1.417 | 0.877 | 1.725 | 0.869 | 1.714 | 0.632 | 1.183 | 0.626 | 1.174 |
| plain_i12u0_w5 | 0.746 | 1.419 | 0.737 | 1.403 | 0.877 | 1.709 | 0.866 | 1.689 | 0.632 | 1.178 | 0.624 | 1.166 |
| doublet_n20_i9u2_w4 | 0.855 | 1.251 | 0.858 | 1.257 | 0.891 | 1.399 | 0.895 | 1.406 | 0.822 | 1.120 | 0.824 | 1.125 |
| doublet_n20_i9u2_w3 | 0.855 | 1.252 | 0.860 | 1.261 | 0.891 | 1.399 | 0.897 | 1.410 | 0.822 | 1.121 | 0.826 | 1.128 |
| doublet_n20_i9u2_w5 | 0.855 | 1.251 | 0.857 | 1.255 | 0.892 | 1.399 | 0.893 | 1.404 | 0.822 | 1.120 | 0.823 | 1.123 |
| doublet_n20_i10u6_w4 | 0.846 | 1.267 | 0.845 | 1.269 | 0.881 | 1.418 | 0.880 | 1.420 | 0.814 | 1.133 | 0.813 | 1.135 |
| doublet_n20_i10u6_w3 | 0.845 | 1.268 | 0.847 | 1.273 | 0.881 | 1.420 | 0.882 | 1.425 | 0.813 | 1.134 | 0.815 | 1.138 |
| doublet_n20_i10u6_w5 | 0.846 | 1.266 | 0.844 | 1.266 | 0.881 | 1.417 | 0.879 | 1.417 | 0.814 | 1.133 | 0.812 | 1.133 |
| doublet_n20_i12u0_w4 | 0.844 | 1.269 | 0.844 | 1.271 | 0.880 | 1.421 | 0.879 | 1.423 | 0.813 | 1.135 | 0.812 | 1.137 |
| doublet_n20_i12u0_w3 | 0.844 | 1.272 | 0.846 | 1.277 | 0.879 | 1.426 | 0.881 | 1.432 | 0.812 | 1.137 | 0.814 | 1.141 |
| doublet_n20_i12u0_w5 | 0.845 | 1.268 | 0.843 | 1.269 | 0.880 | 1.420 | 0.878 | 1.420 | 0.813 | 1.135 | 0.811 | 1.135 |
| doublet_n12_i9u2_w4 | 0.858 | 1.249 | 0.856 | 1.249 | 0.899 | 1.407 | 0.897 | 1.406 | 0.820 | 1.111 | 0.818 | 1.110 |
| doublet_n12_i9u2_w3 | 0.858 | 1.250 | 0.857 | 1.251 | 0.899 | 1.409 | 0.898 | 1.409 | 0.820 | 1.111 | 0.819 | 1.113 |
| doublet_n12_i9u2_w5 | 0.858 | 1.249 | 0.854 | 1.247 | 0.900 | 1.407 | 0.895 | 1.404 | 0.820 | 1.110 | 0.816 | 1.108 |
| doublet_n12_i10u6_w4 | 0.862 | 1.246 | 0.859 | 1.244 | 0.899 | 1.398 | 0.895 | 1.395 | 0.828 | 1.111 | 0.825 | 1.111 |
| doublet_n12_i10u6_w3 | 0.862 | 1.247 | 0.860 | 1.248 | 0.899 | 1.400 | 0.896 | 1.399 | 0.828 | 1.112 | 0.827 | 1.113 |
| doublet_n12_i10u6_w5 | 0.862 | 1.245 | 0.858 | 1.242 | 0.899 | 1.397 | 0.894 | 1.393 | 0.828 | 1.111 | 0.824 | 1.109 |
| doublet_n12_i12u0_w4 | 0.872 | 1.232 | 0.872 | 1.235 | 0.906 | 1.378 | 0.905 | 1.380 | 0.840 | 1.103 | 0.840 | 1.105 |
| doublet_n12_i12u0_w3 | 0.872 | 1.235 | 0.873 | 1.239 | 0.906 | 1.382 | 0.907 | 1.387 | 0.840 | 1.104 | 0.841 | 1.109 |
| doublet_n12_i12u0_w5 | 0.872 | 1.232 | 0.870 | 1.233 | 0.906 | 1.378 | 0.904 | 1.378 | 0.840 | 1.102 | 0.839 | 1.104 |
| triplet_i9u2_w4 | 0.816 | 1.312 | 0.809 | 1.307 | 0.908 | 1.540 | 0.900 | 1.534 | 0.729 | 1.117 | 0.722 | 1.111 |
| triplet_i9u2_w3 | 0.816 | 1.313 | 0.810 | 1.310 | 0.907 | 1.543 | 0.902 | 1.539 | 0.729 | 1.117 | 0.723 | 1.114 |
| triplet_i9u2_w5 | 0.816 | 1.312 | 0.807 | 1.304 | 0.908 | 1.540 | 0.899 | 1.531 | 0.729 | 1.117 | 0.720 | 1.109 |
| triplet_i10u6_w4 | 0.815 | 1.318 | 0.806 | 1.309 | 0.900 | 1.541 | 0.891 | 1.531 | 0.733 | 1.126 | 0.725 | 1.119 |
| triplet_i10u6_w3 | 0.815 | 1.320 | 0.808 | 1.314 | 0.900 | 1.547 | 0.892 | 1.539 | 0.733 | 1.128 | 0.726 | 1.122 |
| triplet_i10u6_w5 | 0.815 | 1.317 | 0.805 | 1.307 | 0.900 | 1.540 | 0.889 | 1.528 | 0.733 | 1.126 | 0.723 | 1.117 |
| triplet_i12u0_w4 | 0.821 | 1.309 | 0.814 | 1.303 | 0.903 | 1.527 | 0.896 | 1.519 | 0.741 | 1.122 | 0.734 | 1.117 |
| triplet_i12u0_w3 | 0.821 | 1.314 | 0.815 | 1.311 | 0.903 | 1.535 | 0.897 | 1.532 | 0.741 | 1.125 | 0.736 | 1.122 |
| triplet_i12u0_w5 | 0.821 | 1.308 | 0.813 | 1.301 | 0.904 | 1.525 | 0.895 | 1.516 | 0.741 | 1.122 | 0.733 | 1.115 |
| triplet_c3_i9u2_w4 | 0.823 | 1.299 | 0.817 | 1.294 | 0.909 | 1.515 | 0.903 | 1.510 | 0.741 | 1.113 | 0.735 | 1.108 |
| triplet_c3_i9u2_w3 | 0.823 | 1.300 | 0.818 | 1.298 | 0.909 | 1.517 | 0.905 | 1.514 | 0.741 | 1.113 | 0.736 | 1.111 |
| triplet_c3_i9u2_w5 | 0.823 | 1.299 | 0.815 | 1.292 | 0.909 | 1.514 | 0.901 | 1.507 | 0.741 | 1.112 | 0.733 | 1.106 |
| triplet_c3_i10u6_w4 | 0.823 | 1.304 | 0.814 | 1.296 | 0.902 | 1.513 | 0.893 | 1.504 | 0.746 | 1.121 | 0.738 | 1.115 |
| triplet_c3_i10u6_w3 | 0.823 | 1.306 | 0.816 | 1.300 | 0.902 | 1.518 | 0.895 | 1.511 | 0.746 | 1.123 | 0.740 | 1.118 |
| triplet_c3_i10u6_w5 | 0.823 | 1.303 | 0.813 | 1.294 | 0.902 | 1.512 | 0.892 | 1.501 | 0.746 | 1.121 | 0.737 | 1.113 |
| triplet_c3_i12u0_w4 | 0.829 | 1.295 | 0.822 | 1.290 | 0.905 | 1.499 | 0.899 | 1.493 | 0.754 | 1.117 | 0.748 | 1.113 |
| triplet_c3_i12u0_w3 | 0.829 | 1.299 | 0.824 | 1.297 | 0.905 | 1.506 | 0.900 | 1.504 | 0.754 | 1.119 | 0.750 | 1.117 |
| triplet_c3_i12u0_w5 | 0.829 | 1.294 | 0.821 | 1.288 | 0.906 | 1.498 | 0.897 | 1.490 | 0.754 | 1.117 | 0.747 | 1.111 |
| triode_i9u2_w4 | 0.697 | 1.578 | 0.658 | 1.511 | 0.850 | 1.955 | 0.805 | 1.866 | 0.567 | 1.253 | 0.532 | 1.196 |
| triode_i9u2_w3 | 0.697 | 1.582 | 0.660 | 1.518 | 0.850 | 1.965 | 0.807 | 1.879 | 0.567 | 1.254 | 0.534 | 1.201 |
| triode_i9u2_w5 | 0.697 | 1.577 | 0.656 | 1.508 | 0.850 | 1.952 | 0.803 | 1.862 | 0.567 | 1.252 | 0.530 | 1.193 |
| triode_i10u6_w4 | 0.700 | 1.569 | 0.662 | 1.506 | 0.856 | 1.949 | 0.813 | 1.864 | 0.568 | 1.243 | 0.535 | 1.190 |
| triode_i10u6_w3 | 0.700 | 1.578 | 0.664 | 1.517 | 0.856 | 1.961 | 0.815 | 1.886 | 0.568 | 1.246 | 0.536 | 1.195 |
| triode_i10u6_w5 | 0.700 | 1.567 | 0.661 | 1.502 | 0.857 | 1.944 | 0.812 | 1.859 | 0.568 | 1.243 | 0.533 | 1.187 |
| triode_i12u0_w4 | 0.701 | 1.566 | 0.665 | 1.505 | 0.861 | 1.950 | 0.819 | 1.869 | 0.567 | 1.238 | 0.535 | 1.187 |
| triode_i12u0_w3 | 0.701 | 1.581 | 0.666 | 1.523 | 0.861 | 1.963 | 0.821 | 1.897 | 0.567 | 1.244 | 0.536 | 1.195 |
| triode_i12u0_w5 | 0.702 | 1.563 | 0.663 | 1.500 | 0.861 | 1.942 | 0.818 | 1.860 | 0.567 | 1.237 | 0.533 | 1.184 |

Lag at 1 MHz against 1 kHz at 1x (deg)

| candidate | tt_3.0V_-40C | tt_3.0V_125C | tt_5.5V_-40C | tt_5.5V_125C | ss_3.0V_-40C | ss_3.0V_125C | ss_5.5V_-40C | ss_5.5V_125C | ff_3.0V_-40C | ff_3.0V_125C | ff_5.5V_-40C | ff_5.5V_125C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plain_i9u2_w4 | 0.541 | 0.796 | 0.510 | 0.777 | 0.542 | 0.784 | 0.511 | 0.760 | 0.540 | 0.813 | 0.510 | 0.800 |
| plain_i9u2_w3 | 0.541 | 0.874 | 0.509 | 0.867 | 0.544 | 0.851 | 0.511 | 0.839 | 0.539 | 0.905 | 0.509 | 0.902 |
| plain_i9u2_w5 | 0.551 | 0.779 | 0.521 | 0.754 | 0.552 | 0.771 | 0.522 | 0.743 | 0.551 | 0.791 | 0.522 | 0.769 |
| plain_i10u6_w4 | 0.537 | 0.828 | 0.506 | 0.815 | 0.538 | 0.811 | 0.506 | 0.793 | 0.536 | 0.852 | 0.506 | 0.842 |
| plain_i10u6_w3 | 0.544 | 0.951 | 0.510 | 0.949 | 0.546 | 0.922 | 0.511 | 0.915 | 0.542 | 0.989 | 0.510 | 0.992 |
| plain_i10u6_w5 | 0.541 | 0.787 | 0.512 | 0.766 | 0.542 | 0.776 | 0.511 | 0.751 | 0.541 | 0.803 | 0.512 | 0.786 |
| plain_i12u0_w4 | 0.536 | 0.874 | 0.504 | 0.866 | 0.537 | 0.853 | 0.504 | 0.840 | 0.535 | 0.902 | 0.505 | 0.897 |
| plain_i12u0_w3 | 0.548 | 1.048 | 0.513 | 1.053 | 0.550 | 1.011 | 0.514 | 1.011 | 0.547 | 1.100 | 0.514 | 1.111 |
| plain_i12u0_w5 | 0.535 | 0.807 | 0.505 | 0.791 | 0.536 | 0.792 | 0.505 | 0.771 | 0.535 | 0.827 | 0.506 | 0.814 |
| doublet_n20_i9u2_w4 | 0.327 | 0.654 | 0.262 | 0.596 | 0.376 | 0.676 | 0.312 | 0.614 | 0.270 | 0.635 | 0.203 | 0.581 |
| doublet_n20_i9u2_w3 | 0.338 | 0.748 | 0.270 | 0.700 | 0.389 | 0.758 | 0.321 | 0.707 | 0.280 | 0.741 | 0.211 | 0.697 |
| doublet_n20_i9u2_w5 | 0.330 | 0.628 | 0.266 | 0.564 | 0.379 | 0.653 | 0.317 | 0.588 | 0.274 | 0.604 | 0.208 | 0.541 |
| doublet_n20_i10u6_w4 | 0.347 | 0.703 | 0.285 | 0.655 | 0.395 | 0.720 | 0.335 | 0.668 | 0.291 | 0.690 | 0.228 | 0.644 |
| doublet_n20_i10u6_w3 | 0.366 | 0.843 | 0.301 | 0.805 | 0.415 | 0.848 | 0.350 | 0.806 | 0.309 | 0.844 | 0.243 | 0.809 |
| doublet_n20_i10u6_w5 | 0.344 | 0.652 | 0.284 | 0.596 | 0.391 | 0.674 | 0.333 | 0.617 | 0.289 | 0.631 | 0.227 | 0.578 |
| doublet_n20_i12u0_w4 | 0.353 | 0.758 | 0.291 | 0.714 | 0.401 | 0.770 | 0.340 | 0.724 | 0.298 | 0.749 | 0.234 | 0.707 |
| doublet_n20_i12u0_w3 | 0.379 | 0.950 | 0.312 | 0.918 | 0.427 | 0.947 | 0.361 | 0.910 | 0.323 | 0.965 | 0.255 | 0.939 |
| doublet_n20_i12u0_w5 | 0.345 | 0.679 | 0.285 | 0.629 | 0.392 | 0.698 | 0.334 | 0.644 | 0.290 | 0.663 | 0.229 | 0.614 |
| doublet_n12_i9u2_w4 | 0.194 | 0.470 | 0.131 | 0.414 | 0.228 | 0.477 | 0.166 | 0.418 | 0.154 | 0.467 | 0.089 | 0.415 |
| doublet_n12_i9u2_w3 | 0.202 | 0.560 | 0.137 | 0.515 | 0.237 | 0.555 | 0.173 | 0.507 | 0.162 | 0.569 | 0.094 | 0.528 |
| doublet_n12_i9u2_w5 | 0.199 | 0.447 | 0.137 | 0.385 | 0.232 | 0.457 | 0.172 | 0.394 | 0.160 | 0.439 | 0.096 | 0.378 |
| doublet_n12_i10u6_w4 | 0.198 | 0.516 | 0.135 | 0.469 | 0.234 | 0.520 | 0.173 | 0.468 | 0.155 | 0.518 | 0.091 | 0.471 |
| doublet_n12_i10u6_w3 | 0.213 | 0.652 | 0.148 | 0.614 | 0.250 | 0.643 | 0.186 | 0.602 | 0.170 | 0.667 | 0.103 | 0.633 |
| doublet_n12_i10u6_w5 | 0.197 | 0.468 | 0.136 | 0.412 | 0.232 | 0.477 | 0.173 | 0.420 | 0.155 | 0.461 | 0.092 | 0.408 |
| doublet_n12_i12u0_w4 | 0.191 | 0.569 | 0.126 | 0.524 | 0.229 | 0.569 | 0.166 | 0.521 | 0.147 | 0.573 | 0.079 | 0.529 |
| doublet_n12_i12u0_w3 | 0.213 | 0.757 | 0.144 | 0.723 | 0.251 | 0.741 | 0.183 | 0.704 | 0.168 | 0.784 | 0.097 | 0.756 |
| doublet_n12_i12u0_w5 | 0.185 | 0.493 | 0.122 | 0.441 | 0.222 | 0.500 | 0.161 | 0.445 | 0.141 | 0.490 | 0.075 | 0.439 |
| triplet_i9u2_w4 | 0.483 | 0.824 | 0.423 | 0.771 | 0.492 | 0.816 | 0.432 | 0.759 | 0.473 | 0.837 | 0.413 | 0.789 |
| triplet_i9u2_w3 | 0.493 | 0.918 | 0.430 | 0.876 | 0.503 | 0.899 | 0.439 | 0.853 | 0.482 | 0.943 | 0.419 | 0.905 |
| triplet_i9u2_w5 | 0.487 | 0.798 | 0.429 | 0.739 | 0.496 | 0.794 | 0.437 | 0.733 | 0.479 | 0.806 | 0.420 | 0.750 |
| triplet_i10u6_w4 | 0.484 | 0.860 | 0.424 | 0.816 | 0.494 | 0.849 | 0.435 | 0.800 | 0.473 | 0.879 | 0.414 | 0.836 |
| triplet_i10u6_w3 | 0.500 | 1.000 | 0.437 | 0.965 | 0.511 | 0.978 | 0.448 | 0.938 | 0.489 | 1.032 | 0.426 | 1.000 |
| triplet_i10u6_w5 | 0.482 | 0.810 | 0.425 | 0.757 | 0.491 | 0.804 | 0.434 | 0.748 | 0.472 | 0.821 | 0.415 | 0.772 |
| triplet_i12u0_w4 | 0.482 | 0.912 | 0.421 | 0.870 | 0.493 | 0.897 | 0.432 | 0.851 | 0.471 | 0.932 | 0.410 | 0.894 |
| triplet_i12u0_w3 | 0.505 | 1.104 | 0.440 | 1.074 | 0.516 | 1.074 | 0.450 | 1.039 | 0.493 | 1.148 | 0.429 | 1.124 |
| triplet_i12u0_w5 | 0.475 | 0.833 | 0.417 | 0.785 | 0.485 | 0.825 | 0.427 | 0.772 | 0.465 | 0.848 | 0.406 | 0.801 |
| triplet_c3_i9u2_w4 | 0.478 | 0.818 | 0.418 | 0.764 | 0.486 | 0.809 | 0.426 | 0.751 | 0.469 | 0.831 | 0.409 | 0.783 |
| triplet_c3_i9u2_w3 | 0.488 | 0.911 | 0.424 | 0.868 | 0.497 | 0.891 | 0.433 | 0.845 | 0.478 | 0.937 | 0.415 | 0.898 |
| triplet_c3_i9u2_w5 | 0.483 | 0.792 | 0.424 | 0.733 | 0.490 | 0.788 | 0.431 | 0.726 | 0.474 | 0.801 | 0.415 | 0.744 |
| triplet_c3_i10u6_w4 | 0.480 | 0.857 | 0.420 | 0.812 | 0.489 | 0.845 | 0.429 | 0.795 | 0.470 | 0.876 | 0.410 | 0.833 |
| triplet_c3_i10u6_w3 | 0.496 | 0.997 | 0.433 | 0.961 | 0.506 | 0.973 | 0.443 | 0.933 | 0.486 | 1.030 | 0.423 | 0.998 |
| triplet_c3_i10u6_w5 | 0.478 | 0.807 | 0.420 | 0.753 | 0.486 | 0.800 | 0.429 | 0.743 | 0.469 | 0.818 | 0.411 | 0.768 |
| triplet_c3_i12u0_w4 | 0.478 | 0.909 | 0.417 | 0.867 | 0.488 | 0.893 | 0.427 | 0.847 | 0.468 | 0.931 | 0.406 | 0.892 |
| triplet_c3_i12u0_w3 | 0.501 | 1.102 | 0.435 | 1.072 | 0.512 | 1.071 | 0.445 | 1.036 | 0.490 | 1.148 | 0.425 | 1.124 |
| triplet_c3_i12u0_w5 | 0.472 | 0.831 | 0.412 | 0.782 | 0.481 | 0.821 | 0.422 | 0.768 | 0.462 | 0.846 | 0.402 | 0.799 |
| triode_i9u2_w4 | 0.447 | 0.697 | 0.426 | 0.688 | 0.438 | 0.676 | 0.416 | 0.663 | 0.455 | 0.722 | 0.434 | 0.719 |
| triode_i9u2_w3 | 0.440 | 0.764 | 0.417 | 0.770 | 0.432 | 0.731 | 0.409 | 0.732 | 0.447 | 0.803 | 0.425 | 0.814 |
| triode_i9u2_w5 | 0.462 | 0.686 | 0.441 | 0.670 | 0.453 | 0.669 | 0.431 | 0.651 | 0.471 | 0.706 | 0.450 | 0.693 |
| triode_i10u6_w4 | 0.440 | 0.725 | 0.418 | 0.724 | 0.431 | 0.699 | 0.408 | 0.694 | 0.448 | 0.757 | 0.427 | 0.759 |
| triode_i10u6_w3 | 0.438 | 0.836 | 0.415 | 0.849 | 0.430 | 0.797 | 0.406 | 0.806 | 0.446 | 0.883 | 0.423 | 0.901 |
| triode_i10u6_w5 | 0.450 | 0.692 | 0.429 | 0.680 | 0.440 | 0.672 | 0.418 | 0.657 | 0.459 | 0.715 | 0.438 | 0.708 |
| triode_i12u0_w4 | 0.436 | 0.768 | 0.414 | 0.772 | 0.426 | 0.738 | 0.404 | 0.738 | 0.445 | 0.803 | 0.423 | 0.811 |
| triode_i12u0_w3 | 0.439 | 0.929 | 0.415 | 0.951 | 0.430 | 0.882 | 0.405 | 0.899 | 0.447 | 0.990 | 0.424 | 1.020 |
| triode_i12u0_w5 | 0.442 | 0.708 | 0.420 | 0.703 | 0.432 | 0.685 | 0.410 | 0.675 | 0.451 | 0.736 | 0.430 | 0.734 |

gm/go at 0.5x, 1x and 2x, least over the 12 points

| candidate | 0.5x | at | 1x | at | 2x | at | replica ratio at 1x, least | greatest |
|---|---|---|---|---|---|---|---|---|
| plain_i9u2_w4 | 7636 | ff_5.5V_125C | 10788 | ff_5.5V_-40C | 4483 | ss_3.0V_125C | 1.0568 | 1.0598 |
| plain_i9u2_w3 | 9666 | ff_5.5V_-40C | 12140 | ss_3.0V_125C | 1229 | ss_3.0V_125C | 1.0572 | 1.0611 |
| plain_i9u2_w5 | 6316 | ff_5.5V_125C | 9208 | ff_5.5V_125C | 6278 | ss_3.0V_125C | 1.0565 | 1.0590 |
| plain_i10u6_w4 | 8851 | ff_5.5V_125C | 12463 | ff_5.5V_-40C | 2789 | ss_3.0V_125C | 1.0574 | 1.0604 |
| plain_i10u6_w3 | 10870 | ff_5.5V_-40C | 12404 | ss_3.0V_125C | 642 | tt_3.0V_125C | 1.0577 | 1.0616 |
| plain_i10u6_w5 | 7274 | ff_5.5V_125C | 10528 | ff_5.5V_-40C | 5647 | ss_3.0V_125C | 1.0573 | 1.0597 |
| plain_i12u0_w4 | 10007 | ff_5.5V_-40C | 13867 | ff_3.0V_125C | 1413 | ss_3.0V_125C | 1.0577 | 1.0607 |
| plain_i12u0_w3 | 12071 | ff_5.5V_-40C | 11602 | ss_3.0V_125C | 407 | ff_3.0V_125C | 1.0580 | 1.0619 |
| plain_i12u0_w5 | 8188 | ff_5.5V_125C | 11838 | ff_5.5V_-40C | 4343 | ss_3.0V_125C | 1.0575 | 1.0600 |
| doublet_n20_i9u2_w4 | 2188 | ff_5.5V_-40C | 3121 | ff_5.5V_-40C | 1815 | ss_3.0V_125C | 1.0568 | 1.0598 |
| doublet_n20_i9u2_w3 | 2594 | ff_5.5V_-40C | 3860 | ff_5.5V_-40C | 499 | ss_3.0V_125C | 1.0572 | 1.0611 |
| doublet_n20_i9u2_w5 | 1915 | ff_5.5V_-40C | 2665 | ff_5.5V_-40C | 2360 | ff_3.0V_125C | 1.0565 | 1.0590 |
| doublet_n20_i10u6_w4 | 2532 | ff_5.5V_-40C | 3723 | ff_5.5V_-40C | 1142 | ss_3.0V_125C | 1.0574 | 1.0604 |
| doublet_n20_i10u6_w3 | 3027 | ff_5.5V_-40C | 4664 | ff_3.0V_125C | 244 | ff_3.0V_125C | 1.0577 | 1.0616 |
| doublet_n20_i10u6_w5 | 2213 | ff_5.5V_-40C | 3144 | ff_5.5V_-40C | 2261 | ff_3.0V_125C | 1.0573 | 1.0597 |
| doublet_n20_i12u0_w4 | 2802 | ff_5.5V_-40C | 4253 | ff_5.5V_-40C | 581 | ss_3.0V_125C | 1.0577 | 1.0607 |
| doublet_n20_i12u0_w3 | 3381 | ff_5.5V_-40C | 4479 | ff_3.0V_125C | 155 | ff_3.0V_125C | 1.0580 | 1.0619 |
| doublet_n20_i12u0_w5 | 2443 | ff_5.5V_-40C | 3555 | ff_5.5V_-40C | 1782 | ss_3.0V_125C | 1.0575 | 1.0600 |
| doublet_n12_i9u2_w4 | 1370 | ff_5.5V_-40C | 1954 | ff_5.5V_-40C | 1126 | ss_3.0V_125C | 1.0568 | 1.0598 |
| doublet_n12_i9u2_w3 | 1625 | ff_5.5V_-40C | 2416 | ff_5.5V_-40C | 309 | ss_3.0V_125C | 1.0572 | 1.0611 |
| doublet_n12_i9u2_w5 | 1199 | ff_5.5V_-40C | 1668 | ff_5.5V_-40C | 1478 | ff_3.0V_125C | 1.0565 | 1.0590 |
| doublet_n12_i10u6_w4 | 1528 | ff_5.5V_-40C | 2265 | ff_5.5V_-40C | 713 | ss_3.0V_125C | 1.0574 | 1.0604 |
| doublet_n12_i10u6_w3 | 1828 | ff_5.5V_-40C | 2861 | ff_5.5V_-40C | 153 | ff_3.0V_125C | 1.0577 | 1.0616 |
| doublet_n12_i10u6_w5 | 1336 | ff_5.5V_-40C | 1913 | ff_5.5V_-40C | 1420 | ff_3.0V_125C | 1.0573 | 1.0597 |
| doublet_n12_i12u0_w4 | 1643 | ff_5.5V_-40C | 2531 | ff_5.5V_-40C | 365 | ss_3.0V_125C | 1.0577 | 1.0607 |
| doublet_n12_i12u0_w3 | 1983 | ff_5.5V_-40C | 2791 | ff_3.0V_125C | 98 | ff_3.0V_125C | 1.0580 | 1.0619 |
| doublet_n12_i12u0_w5 | 1433 | ff_5.5V_-40C | 2115 | ff_5.5V_-40C | 1119 | ss_3.0V_125C | 1.0575 | 1.0600 |
| triplet_i9u2_w4 | 1776 | ff_5.5V_-40C | 2284 | ff_5.5V_-40C | 1212 | ss_3.0V_125C | 1.0567 | 1.0597 |
| triplet_i9u2_w3 | 2102 | ff_5.5V_-40C | 2822 | ff_5.5V_-40C | 327 | ss_3.0V_125C | 1.0571 | 1.0610 |
| triplet_i9u2_w5 | 1558 | ff_5.5V_-40C | 1953 | ff_5.5V_-40C | 1602 | ff_3.0V_125C | 1.0564 | 1.0589 |
| triplet_i10u6_w4 | 1976 | ff_5.5V_-40C | 2640 | ff_5.5V_-40C | 751 | ss_3.0V_125C | 1.0574 | 1.0603 |
| triplet_i10u6_w3 | 2361 | ff_5.5V_-40C | 3180 | ff_3.0V_125C | 160 | ff_3.0V_125C | 1.0577 | 1.0615 |
| triplet_i10u6_w5 | 1728 | ff_5.5V_-40C | 2230 | ff_5.5V_-40C | 1512 | ff_3.0V_125C | 1.0572 | 1.0596 |
| triplet_i12u0_w4 | 2150 | ff_5.5V_-40C | 2970 | ff_5.5V_-40C | 379 | ss_3.0V_125C | 1.0577 | 1.0607 |
| triplet_i12u0_w3 | 2594 | ff_5.5V_-40C | 3038 | ff_3.0V_125C | 102 | ff_3.0V_125C | 1.0580 | 1.0619 |
| triplet_i12u0_w5 | 1876 | ff_5.5V_-40C | 2482 | ff_5.5V_-40C | 1177 | ss_3.0V_125C | 1.0575 | 1.0599 |
| triplet_c3_i9u2_w4 | 1689 | ff_5.5V_-40C | 2216 | ff_5.5V_-40C | 1175 | ss_3.0V_125C | 1.0567 | 1.0597 |
| triplet_c3_i9u2_w3 | 2000 | ff_5.5V_-40C | 2739 | ff_5.5V_-40C | 319 | ss_3.0V_125C | 1.0571 | 1.0610 |
| triplet_c3_i9u2_w5 | 1480 | ff_5.5V_-40C | 1894 | ff_5.5V_-40C | 1558 | ff_3.0V_125C | 1.0564 | 1.0590 |
| triplet_c3_i10u6_w4 | 1889 | ff_5.5V_-40C | 2573 | ff_5.5V_-40C | 734 | ss_3.0V_125C | 1.0574 | 1.0603 |
| triplet_c3_i10u6_w3 | 2257 | ff_5.5V_-40C | 3127 | ff_3.0V_125C | 158 | ff_3.0V_125C | 1.0577 | 1.0615 |
| triplet_c3_i10u6_w5 | 1652 | ff_5.5V_-40C | 2174 | ff_5.5V_-40C | 1482 | ff_3.0V_125C | 1.0572 | 1.0596 |
| triplet_c3_i12u0_w4 | 2053 | ff_5.5V_-40C | 2895 | ff_5.5V_-40C | 372 | ss_3.0V_125C | 1.0577 | 1.0607 |
| triplet_c3_i12u0_w3 | 2477 | ff_5.5V_-40C | 2993 | ff_3.0V_125C | 100 | ff_3.0V_125C | 1.0580 | 1.0619 |
| triplet_c3_i12u0_w5 | 1791 | ff_5.5V_-40C | 2420 | ff_5.5V_-40C | 1152 | ss_3.0V_125C | 1.0575 | 1.0599 |
| triode_i9u2_w4 | 2437 | ff_5.5V_125C | 2867 | ff_5.5V_-40C | 1075 | ss_3.0V_125C | 1.0567 | 1.0598 |
| triode_i9u2_w3 | 2984 | ff_5.5V_-40C | 3196 | ss_3.0V_125C | 295 | ss_3.0V_125C | 1.0571 | 1.0611 |
| triode_i9u2_w5 | 2018 | ff_5.5V_125C | 2450 | ff_5.5V_-40C | 1484 | ff_3.0V_125C | 1.0564 | 1.0590 |
| triode_i10u6_w4 | 2799 | ff_5.5V_-40C | 3304 | ff_5.5V_-40C | 673 | ss_3.0V_125C | 1.0574 | 1.0604 |
| triode_i10u6_w3 | 3344 | ff_5.5V_-40C | 3282 | ss_3.0V_125C | 152 | ff_3.0V_125C | 1.0577 | 1.0616 |
| triode_i10u6_w5 | 2330 | ff_5.5V_125C | 2791 | ff_5.5V_-40C | 1363 | ss_3.0V_125C | 1.0572 | 1.0597 |
| triode_i12u0_w4 | 3081 | ff_5.5V_-40C | 3673 | ff_3.0V_125C | 343 | ss_3.0V_125C | 1.0577 | 1.0607 |
| triode_i12u0_w3 | 3716 | ff_5.5V_-40C | 3081 | ss_3.0V_125C | 97 | ff_3.0V_125C | 1.0579 | 1.0619 |
| triode_i12u0_w5 | 2628 | ff_5.5V_125C | 3141 | ff_5.5V_-40C | 1054 | ss_3.0V_125C | 1.0575 | 1.0600 |

Linear range at the trimmed bias (lin bench, worst over the input common modes; * marks a bias held at the end of the reach)

| candidate | tt_3.3V_27C bias | peak ratio | compression (dB) | limit (uA) | ff_5.5V_-40C bias | peak ratio | compression (dB) | limit (uA) | ss_3.0V_125C bias | peak ratio | compression (dB) | limit (uA) | ff_3.0V_-40C bias | peak ratio | compression (dB) | limit (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| plain_i9u2_w4 | 1.000 | 0.408 | 6.29 | 18.2 | 0.624 | 0.292 | 8.91 | 11.5 | 1.705 | 0.617 | 3.46 | 31.0 | 0.633 | 0.292 | 8.91 | 11.5 |
| plain_i9u2_w3 | 1.000 | 0.408 | 6.29 | 18.2 | 0.626 | 0.292 | 8.91 | 11.5 | 1.710 | 0.617 | 3.44 | 31.0 | 0.633 | 0.292 | 8.90 | 11.5 |
| plain_i9u2_w5 | 1.000 | 0.408 | 6.29 | 18.3 | 0.623 | 0.292 | 8.90 | 11.6 | 1.703 | 0.616 | 3.46 | 30.9 | 0.633 | 0.292 | 8.91 | 11.6 |
| plain_i10u6_w4 | 1.000 | 0.408 | 6.29 | 21.0 | 0.625 | 0.291 | 8.91 | 13.3 | 1.708 | 0.618 | 3.44 | 35.7 | 0.632 | 0.292 | 8.91 | 13.3 |
| plain_i10u6_w3 | 1.000 | 0.409 | 6.28 | 21.0 | 0.626 | 0.291 | 8.92 | 13.3 | 1.718 | 0.618 | 3.42 | 35.7 | 0.632 | 0.292 | 8.91 | 13.3 |
| plain_i10u6_w5 | 1.000 | 0.408 | 6.29 | 21.0 | 0.623 | 0.291 | 8.91 | 13.3 | 1.706 | 0.618 | 3.45 | 35.7 | 0.632 | 0.292 | 8.91 | 13.3 |
| plain_i12u0_w4 | 1.000 | 0.409 | 6.28 | 23.8 | 0.625 | 0.291 | 8.92 | 15.0 | 1.713 | 0.619 | 3.42 | 40.6 | 0.632 | 0.292 | 8.91 | 15.0 |
| plain_i12u0_w3 | 1.000 | 0.409 | 6.28 | 23.8 | 0.626 | 0.291 | 8.92 | 15.0 | 1.725 | 0.618 | 3.40 | 40.4 | 0.632 | 0.292 | 8.91 | 15.0 |
| plain_i12u0_w5 | 1.000 | 0.408 | 6.28 | 23.8 | 0.624 | 0.291 | 8.91 | 15.0 | 1.709 | 0.619 | 3.43 | 40.5 | 0.632 | 0.292 | 8.91 | 15.0 |
| doublet_n20_i9u2_w4 | 1.000 | 1.156 | -0.30 | 18.2 | 0.824 | 1.074 | -0.87 | 15.2 | 1.399 | 1.430 | 0.14 | 25.3 | 0.822 | 1.062 | -0.77 | 15.0 |
| doublet_n20_i9u2_w3 | 1.000 | 1.155 | -0.29 | 18.2 | 0.826 | 1.073 | -0.86 | 15.2 | 1.399 | 1.430 | 0.14 | 25.3 | 0.822 | 1.061 | -0.77 | 15.0 |
| doublet_n20_i9u2_w5 | 1.000 | 1.156 | -0.30 | 18.2 | 0.823 | 1.075 | -0.88 | 15.2 | 1.399 | 1.430 | 0.13 | 25.3 | 0.822 | 1.062 | -0.77 | 15.0 |
| doublet_n20_i10u6_w4 | 1.000 | 1.134 | -0.18 | 21.0 | 0.813 | 1.038 | -0.64 | 17.2 | 1.418 | 1.420 | 0.19 | 29.5 | 0.814 | 1.032 | -0.57 | 17.0 |
| doublet_n20_i10u6_w3 | 1.000 | 1.134 | -0.17 | 20.9 | 0.815 | 1.038 | -0.63 | 17.2 | 1.420 | 1.422 | 0.20 | 29.6 | 0.813 | 1.031 | -0.56 | 17.0 |
| doublet_n20_i10u6_w5 | 1.000 | 1.134 | -0.18 | 21.0 | 0.812 | 1.039 | -0.64 | 17.2 | 1.417 | 1.420 | 0.19 | 29.5 | 0.814 | 1.032 | -0.57 | 17.1 |
| doublet_n20_i12u0_w4 | 1.000 | 1.130 | -0.15 | 23.7 | 0.812 | 1.033 | -0.59 | 19.5 | 1.421 | 1.418 | 0.21 | 33.5 | 0.812 | 1.027 | -0.53 | 19.3 |
| doublet_n20_i12u0_w3 | 1.000 | 1.130 | -0.15 | 23.7 | 0.814 | 1.033 | -0.59 | 19.4 | 1.425 | 1.422 | 0.22 | 33.6 | 0.812 | 1.027 | -0.53 | 19.3 |
| doublet_n20_i12u0_w5 | 1.000 | 1.130 | -0.15 | 23.7 | 0.811 | 1.033 | -0.60 | 19.5 | 1.420 | 1.418 | 0.20 | 33.5 | 0.813 | 1.027 | -0.53 | 19.3 |
| doublet_n12_i9u2_w4 | 1.000 | 1.821 | -1.89 | 18.1 | 0.818 | 1.685 | -3.36 | 15.0 | 1.407 | 2.204 | -0.61 | 25.0 | 0.820 | 1.674 | -3.27 | 14.9 |
| doublet_n12_i9u2_w3 | 1.000 | 1.820 | -1.88 | 18.1 | 0.819 | 1.684 | -3.35 | 15.0 | 1.409 | 2.205 | -0.60 | 25.0 | 0.820 | 1.674 | -3.27 | 14.9 |
| doublet_n12_i9u2_w5 | 1.000 | 1.821 | -1.89 | 18.2 | 0.816 | 1.687 | -3.37 | 15.1 | 1.407 | 2.204 | -0.61 | 25.0 | 0.820 | 1.674 | -3.27 | 14.9 |
| doublet_n12_i10u6_w4 | 1.000 | 1.802 | -1.87 | 20.9 | 0.825 | 1.680 | -3.34 | 17.5 | 1.397 | 2.173 | -0.60 | 28.6 | 0.828 | 1.672 | -3.27 | 17.3 |
| doublet_n12_i10u6_w3 | 1.000 | 1.801 | -1.87 | 20.9 | 0.827 | 1.680 | -3.33 | 17.4 | 1.400 | 2.175 | -0.60 | 28.6 | 0.828 | 1.672 | -3.26 | 17.3 |
| doublet_n12_i10u6_w5 | 1.000 | 1.802 | -1.87 | 20.9 | 0.824 | 1.682 | -3.35 | 17.5 | 1.397 | 2.173 | -0.61 | 28.6 | 0.828 | 1.672 | -3.27 | 17.3 |
| doublet_n12_i12u0_w4 | 1.000 | 1.807 | -1.91 | 23.7 | 0.840 | 1.711 | -3.44 | 20.1 | 1.378 | 2.159 | -0.63 | 32.0 | 0.840 | 1.699 | -3.37 | 19.9 |
| doublet_n12_i12u0_w3 | 1.000 | 1.807 | -1.91 | 23.6 | 0.841 | 1.711 | -3.43 | 20.1 | 1.382 | 2.163 | -0.62 | 32.1 | 0.840 | 1.699 | -3.36 | 19.9 |
| doublet_n12_i12u0_w5 | 1.000 | 1.808 | -1.91 | 23.7 | 0.839 | 1.712 | -3.44 | 20.1 | 1.377 | 2.158 | -0.63 | 32.0 | 0.840 | 1.699 | -3.37 | 19.9 |
| triplet_i9u2_w4 | 1.000 | 1.731 | -1.63 | 17.7 | 0.722 | 1.427 | -2.35 | 13.0 | 1.540 | 2.269 | -0.65 | 26.3 | 0.729 | 1.427 | -2.30 | 13.0 |
| triplet_i9u2_w3 | 1.000 | 1.731 | -1.63 | 17.7 | 0.723 | 1.426 | -2.34 | 13.0 | 1.543 | 2.271 | -0.64 | 26.3 | 0.729 | 1.427 | -2.30 | 13.0 |
| triplet_i9u2_w5 | 1.000 | 1.731 | -1.64 | 17.7 | 0.720 | 1.427 | -2.36 | 13.1 | 1.540 | 2.269 | -0.65 | 26.3 | 0.729 | 1.427 | -2.31 | 13.0 |
| triplet_i10u6_w4 | 1.000 | 1.719 | -1.60 | 20.6 | 0.725 | 1.422 | -2.32 | 15.2 | 1.541 | 2.254 | -0.63 | 30.6 | 0.733 | 1.426 | -2.29 | 15.2 |
| triplet_i10u6_w3 | 1.000 | 1.719 | -1.60 | 20.6 | 0.726 | 1.422 | -2.31 | 15.2 | 1.547 | 2.260 | -0.62 | 30.6 | 0.733 | 1.426 | -2.29 | 15.2 |
| triplet_i10u6_w5 | 1.000 | 1.720 | -1.60 | 20.6 | 0.723 | 1.422 | -2.32 | 15.2 | 1.540 | 2.253 | -0.63 | 30.6 | 0.734 | 1.426 | -2.29 | 15.2 |
| triplet_i12u0_w4 | 1.000 | 1.723 | -1.63 | 23.4 | 0.734 | 1.439 | -2.39 | 17.5 | 1.527 | 2.245 | -0.64 | 34.5 | 0.741 | 1.442 | -2.36 | 17.5 |
| triplet_i12u0_w3 | 1.000 | 1.723 | -1.63 | 23.4 | 0.736 | 1.440 | -2.38 | 17.5 | 1.535 | 2.254 | -0.63 | 34.6 | 0.741 | 1.442 | -2.36 | 17.5 |
| triplet_i12u0_w5 | 1.000 | 1.723 | -1.63 | 23.4 | 0.733 | 1.440 | -2.39 | 17.5 | 1.525 | 2.243 | -0.65 | 34.4 | 0.741 | 1.442 | -2.36 | 17.5 |
| triplet_c3_i9u2_w4 | 1.000 | 1.746 | -1.57 | 17.8 | 0.735 | 1.472 | -2.43 | 13.4 | 1.514 | 2.248 | -0.59 | 26.1 | 0.741 | 1.470 | -2.38 | 13.3 |
| triplet_c3_i9u2_w3 | 1.000 | 1.746 | -1.57 | 17.8 | 0.736 | 1.472 | -2.42 | 13.3 | 1.517 | 2.250 | -0.59 | 26.1 | 0.741 | 1.470 | -2.37 | 13.3 |
| triplet_c3_i9u2_w5 | 1.000 | 1.747 | -1.57 | 17.8 | 0.733 | 1.473 | -2.44 | 13.4 | 1.514 | 2.248 | -0.60 | 26.1 | 0.741 | 1.470 | -2.38 | 13.3 |
| triplet_c3_i10u6_w4 | 1.000 | 1.731 | -1.54 | 20.6 | 0.738 | 1.464 | -2.39 | 15.5 | 1.513 | 2.228 | -0.57 | 30.1 | 0.746 | 1.466 | -2.36 | 15.5 |
| triplet_c3_i10u6_w3 | 1.000 | 1.731 | -1.54 | 20.6 | 0.740 | 1.464 | -2.39 | 15.5 | 1.518 | 2.234 | -0.57 | 30.2 | 0.746 | 1.466 | -2.36 | 15.5 |
| triplet_c3_i10u6_w5 | 1.000 | 1.731 | -1.54 | 20.6 | 0.737 | 1.464 | -2.40 | 15.5 | 1.512 | 2.228 | -0.58 | 30.1 | 0.747 | 1.466 | -2.36 | 15.5 |
| triplet_c3_i12u0_w4 | 1.000 | 1.733 | -1.57 | 23.4 | 0.748 | 1.482 | -2.47 | 17.8 | 1.499 | 2.218 | -0.59 | 33.9 | 0.754 | 1.483 | -2.43 | 17.7 |
| triplet_c3_i12u0_w3 | 1.000 | 1.733 | -1.57 | 23.4 | 0.750 | 1.483 | -2.46 | 17.8 | 1.506 | 2.226 | -0.58 | 34.0 | 0.754 | 1.483 | -2.43 | 17.7 |
| triplet_c3_i12u0_w5 | 1.000 | 1.734 | -1.57 | 23.4 | 0.747 | 1.483 | -2.47 | 17.8 | 1.498 | 2.217 | -0.59 | 33.9 | 0.754 | 1.483 | -2.43 | 17.8 |
| triode_i9u2_w4 | 1.000 | 1.511 | 0.30 | 17.9 | 0.532 | 0.949 | 1.03 | 9.7 | 1.955 | 1.987 | 0.20 | 29.5 | 0.567 | 1.011 | 0.88 | 10.3 |
| triode_i9u2_w3 | 1.000 | 1.510 | 0.31 | 17.9 | 0.534 | 0.950 | 1.03 | 9.7 | 1.965 | 1.993 | 0.20 | 29.3 | 0.567 | 1.011 | 0.88 | 10.3 |
| triode_i9u2_w5 | 1.000 | 1.511 | 0.30 | 17.9 | 0.530 | 0.948 | 1.02 | 9.7 | 1.952 | 1.987 | 0.20 | 29.5 | 0.567 | 1.010 | 0.88 | 10.3 |
| triode_i10u6_w4 | 1.000 | 1.511 | 0.30 | 20.6 | 0.535 | 0.953 | 1.02 | 11.2 | 1.949 | 1.990 | 0.20 | 33.9 | 0.568 | 1.013 | 0.87 | 11.9 |
| triode_i10u6_w3 | 1.000 | 1.511 | 0.30 | 20.6 | 0.536 | 0.954 | 1.02 | 11.2 | 1.961 | 1.996 | 0.20 | 33.3 | 0.568 | 1.013 | 0.87 | 11.9 |
| triode_i10u6_w5 | 1.000 | 1.511 | 0.30 | 20.6 | 0.533 | 0.952 | 1.01 | 11.2 | 1.944 | 1.987 | 0.20 | 33.8 | 0.568 | 1.013 | 0.87 | 11.9 |
| triode_i12u0_w4 | 1.000 | 1.511 | 0.30 | 23.3 | 0.535 | 0.952 | 1.02 | 12.7 | 1.950 | 1.994 | 0.20 | 38.3 | 0.567 | 1.011 | 0.87 | 13.4 |
| triode_i12u0_w3 | 1.000 | 1.511 | 0.30 | 23.3 | 0.536 | 0.953 | 1.02 | 12.7 | 1.963 | 1.996 | 0.20 | 36.7 | 0.567 | 1.011 | 0.87 | 13.4 |
| triode_i12u0_w5 | 1.000 | 1.512 | 0.30 | 23.3 | 0.533 | 0.951 | 1.02 | 12.7 | 1.942 | 1.989 | 0.20 | 38.2 | 0.567 | 1.011 | 0.87 | 13.4 |

Section supply at Itune 2x (uA)

| candidate | I_ota | I_rep | own bias | OTA1 | OTA2 | OTA3 | bias cell and ITUNE | section |
|---|---|---|---|---|---|---|---|---|
| plain_i9u2_w4 | 141.6 | 38.0 | 31.6 | 110.0 | 84.4 | 18.0 | 41.6 | 254.0 |
| plain_i9u2_w3 | 141.6 | 38.0 | 31.6 | 110.0 | 84.4 | 18.0 | 41.6 | 254.0 |
| plain_i9u2_w5 | 141.7 | 38.0 | 31.7 | 110.0 | 84.4 | 18.0 | 41.7 | 254.1 |
| plain_i10u6_w4 | 163.3 | 43.8 | 36.6 | 126.7 | 97.2 | 20.7 | 46.6 | 291.2 |
| plain_i10u6_w3 | 163.3 | 43.8 | 36.5 | 126.7 | 97.2 | 20.7 | 46.5 | 291.2 |
| plain_i10u6_w5 | 163.3 | 43.8 | 36.6 | 126.7 | 97.2 | 20.7 | 46.6 | 291.3 |
| plain_i12u0_w4 | 185.1 | 49.6 | 41.6 | 143.6 | 110.1 | 23.5 | 51.6 | 328.7 |
| plain_i12u0_w3 | 185.1 | 49.6 | 41.5 | 143.6 | 110.1 | 23.5 | 51.5 | 328.7 |
| plain_i12u0_w5 | 185.2 | 49.6 | 41.6 | 143.6 | 110.1 | 23.5 | 51.6 | 328.7 |
| doublet_n20_i9u2_w4 | 141.8 | 38.0 | 31.6 | 110.2 | 84.5 | 18.0 | 41.6 | 254.3 |
| doublet_n20_i9u2_w3 | 141.8 | 38.0 | 31.6 | 110.2 | 84.5 | 18.0 | 41.6 | 254.3 |
| doublet_n20_i9u2_w5 | 141.8 | 38.1 | 31.7 | 110.2 | 84.5 | 18.0 | 41.7 | 254.4 |
| doublet_n20_i10u6_w4 | 163.5 | 43.8 | 36.6 | 126.9 | 97.3 | 20.8 | 46.6 | 291.5 |
| doublet_n20_i10u6_w3 | 163.4 | 43.8 | 36.5 | 126.9 | 97.3 | 20.8 | 46.5 | 291.5 |
| doublet_n20_i10u6_w5 | 163.5 | 43.8 | 36.6 | 126.9 | 97.3 | 20.8 | 46.6 | 291.6 |
| doublet_n20_i12u0_w4 | 185.3 | 49.7 | 41.6 | 143.7 | 110.2 | 23.5 | 51.6 | 329.1 |
| doublet_n20_i12u0_w3 | 185.3 | 49.7 | 41.5 | 143.7 | 110.2 | 23.5 | 51.5 | 329.0 |
| doublet_n20_i12u0_w5 | 185.3 | 49.7 | 41.6 | 143.7 | 110.3 | 23.5 | 51.6 | 329.1 |
| doublet_n12_i9u2_w4 | 141.8 | 38.0 | 31.6 | 110.1 | 84.5 | 18.0 | 41.6 | 254.3 |
| doublet_n12_i9u2_w3 | 141.7 | 38.0 | 31.6 | 110.1 | 84.5 | 18.0 | 41.6 | 254.2 |
| doublet_n12_i9u2_w5 | 141.8 | 38.0 | 31.7 | 110.1 | 84.5 | 18.0 | 41.7 | 254.3 |
| doublet_n12_i10u6_w4 | 163.4 | 43.8 | 36.6 | 126.8 | 97.3 | 20.8 | 46.6 | 291.5 |
| doublet_n12_i10u6_w3 | 163.4 | 43.8 | 36.5 | 126.8 | 97.3 | 20.8 | 46.5 | 291.4 |
| doublet_n12_i10u6_w5 | 163.5 | 43.8 | 36.6 | 126.9 | 97.3 | 20.8 | 46.6 | 291.5 |
| doublet_n12_i12u0_w4 | 185.3 | 49.7 | 41.6 | 143.7 | 110.2 | 23.5 | 51.6 | 329.0 |
| doublet_n12_i12u0_w3 | 185.2 | 49.7 | 41.5 | 143.7 | 110.2 | 23.5 | 51.5 | 328.9 |
| doublet_n12_i12u0_w5 | 185.3 | 49.7 | 41.6 | 143.7 | 110.2 | 23.5 | 51.6 | 329.0 |
| triplet_i9u2_w4 | 138.3 | 36.8 | 31.6 | 106.7 | 81.8 | 17.5 | 41.6 | 247.6 |
| triplet_i9u2_w3 | 138.3 | 36.8 | 31.6 | 106.7 | 81.8 | 17.5 | 41.6 | 247.6 |
| triplet_i9u2_w5 | 138.3 | 36.9 | 31.7 | 106.7 | 81.8 | 17.5 | 41.7 | 247.7 |
| triplet_i10u6_w4 | 160.5 | 42.8 | 36.6 | 123.9 | 95.0 | 20.3 | 46.6 | 285.8 |
| triplet_i10u6_w3 | 160.4 | 42.8 | 36.5 | 123.9 | 95.0 | 20.3 | 46.5 | 285.7 |
| triplet_i10u6_w5 | 160.5 | 42.8 | 36.6 | 123.9 | 95.0 | 20.3 | 46.6 | 285.8 |
| triplet_i12u0_w4 | 182.3 | 48.6 | 41.6 | 140.7 | 107.9 | 23.0 | 51.6 | 323.2 |
| triplet_i12u0_w3 | 182.2 | 48.6 | 41.5 | 140.7 | 107.9 | 23.0 | 51.5 | 323.1 |
| triplet_i12u0_w5 | 182.3 | 48.6 | 41.6 | 140.7 | 107.9 | 23.0 | 51.6 | 323.2 |
| triplet_c3_i9u2_w4 | 139.5 | 37.2 | 31.6 | 107.8 | 82.7 | 17.6 | 41.6 | 249.8 |
| triplet_c3_i9u2_w3 | 139.4 | 37.2 | 31.6 | 107.8 | 82.7 | 17.6 | 41.6 | 249.8 |
| triplet_c3_i9u2_w5 | 139.5 | 37.2 | 31.7 | 107.8 | 82.7 | 17.6 | 41.7 | 249.9 |
| triplet_c3_i10u6_w4 | 161.2 | 43.0 | 36.6 | 124.6 | 95.6 | 20.4 | 46.6 | 287.1 |
| triplet_c3_i10u6_w3 | 161.1 | 43.0 | 36.5 | 124.6 | 95.6 | 20.4 | 46.5 | 287.1 |
| triplet_c3_i10u6_w5 | 161.2 | 43.1 | 36.6 | 124.6 | 95.6 | 20.4 | 46.6 | 287.2 |
| triplet_c3_i12u0_w4 | 182.9 | 48.8 | 41.6 | 141.3 | 108.4 | 23.1 | 51.6 | 324.4 |
| triplet_c3_i12u0_w3 | 182.8 | 48.8 | 41.5 | 141.3 | 108.4 | 23.1 | 51.5 | 324.4 |
| triplet_c3_i12u0_w5 | 182.9 | 48.8 | 41.6 | 141.3 | 108.4 | 23.1 | 51.6 | 324.5 |
| triode_i9u2_w4 | 145.5 | 37.8 | 31.6 | 113.9 | 88.4 | 19.0 | 41.6 | 263.0 |
| triode_i9u2_w3 | 145.5 | 37.8 | 31.6 | 113.9 | 88.4 | 19.0 | 41.6 | 262.9 |
| triode_i9u2_w5 | 145.6 | 37.8 | 31.7 | 113.9 | 88.4 | 19.0 | 41.7 | 263.0 |
| triode_i10u6_w4 | 167.7 | 43.6 | 36.6 | 131.2 | 101.8 | 21.9 | 46.6 | 301.4 |
| triode_i10u6_w3 | 167.7 | 43.6 | 36.5 | 131.2 | 101.8 | 21.9 | 46.5 | 301.4 |
| triode_i10u6_w5 | 167.8 | 43.6 | 36.6 | 131.2 | 101.8 | 21.9 | 46.6 | 301.5 |
| triode_i12u0_w4 | 190.0 | 49.3 | 41.6 | 148.5 | 115.2 | 24.8 | 51.6 | 340.0 |
| triode_i12u0_w3 | 190.0 | 49.3 | 41.5 | 148.4 | 115.2 | 24.8 | 51.5 | 340.0 |
| triode_i12u0_w5 | 190.1 | 49.3 | 41.6 | 148.5 | 115.2 | 24.8 | 51.6 | 340.1 |

MIM capacitance of one cap_mim_m3_1, 20 um x 20 um (fF; largest difference between candidates 0.0e+00)

| tt_3.3V_27C | tt_3.0V_-40C | tt_3.0V_125C | tt_5.5V_-40C | tt_5.5V_125C | ss_3.0V_-40C | ss_3.0V_125C | ss_5.5V_-40C | ss_5.5V_125C | ff_3.0V_-40C | ff_3.0V_125C | ff_5.5V_-40C | ff_5.5V_125C |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 812.04 | 812.04 | 812.04 | 812.04 | 812.04 | 913.99 | 913.99 | 913.99 | 913.99 | 715.92 | 715.92 | 715.92 | 715.92 |

## Reading the results

No candidate meets every bar. The stages fail in different ways, and the mirror width and current mostly decide the gain at twice the bias, the matching and the supply.

The plain stage has by far the most gm (145 uS at 9.2 uA) but no linear range. Its peak ratio is 0.29 and its compression 8.9 dB at ff, 5.5 V, -40 C, so the output current runs out long before the 0.304 V peak. More current does not help, because the tail and the signal scale together.

The degenerated stages give up three to five times the gm at the same current (32 to 68 uS). The mirrors, cascodes and tails are the same for every stage, so go is nearly the same, and gm/go falls by the same factor. It is lowest at 5.5 V and half the bias. At 5.5 V the output cascode MCOP has about 3.5 V across it, and at L = 4 um the kit's pfet_g5v0d10v5 model then gives a drain-to-bulk current that grows with VDS at about 1.1 nS per uA of drain current (a single device at ff, -40 C with 3.6 V across it, from the same models). That conductance halves with the bias less than the gm does, which is why 0.5x at 5.5 V is the weakest point.

The doublet_n20 stage keeps more gm (51 to 68 uS), but its wider narrow device leaves the doublet too little offset, so its peak ratio is 1.03 to 1.06, under 1.4. doublet_n12 has the best linear range (peak ratio 1.67 or more, and the fundamental never falls) but the least gm, so it misses gm/go at 0.5x. The two triplets sit between them. Their peak ratio is 1.42 to 1.48 and their gm 33 to 45 uS.

The triode stage misses on the trim. Its gm follows Itune only as r^0.57 (the doublets go as r^0.80 and the triplets as r^0.72), so it needs 0.53x at ff, 5.5 V, -40 C and 1.95x at ss, 3.0 V, 125 C. Its linear range also falls short at the fast corner (peak ratio 0.95 and compression 1.02 dB).

The mirror width matters at twice the bias. With 3 um mirrors gm/go at 2x falls to 97 to 499 at 3.0 V and 125 C for every degenerated stage, far under 1000, because the narrower mirror needs more gate voltage at twice the current and at 3.0 V the output cascodes leave saturation. With 4 um mirrors the same happens from 10.6 uA up, except for doublet_n20 at 10.6 uA (1133). The 5 um mirrors keep gm/go at 2x above 1000 at every current, and lose a little gm/go at 0.5x, where the PMOS mirror has less drain voltage.

The matching bar needs current. sigma of gm1/gm2 is 2.8 % to 2.95 % at 9.2 uA for every degenerated stage and 2.46 % to 2.63 % at 12 uA, with little change from the mirror width. The supply estimate stays under 340 uA at 12 uA (323 to 329 uA for the doublets and triplets). Every candidate meets the lag bar at 1x on the schematic except six with 3 um mirrors at 10.6 and 12 uA (up to 1.15 degree at ff, 3.0 V, 125 C), and every worst Qd error of the first 40 is under 3.2 %.

The MIM unit comes out at 812.0 fF at tt, 914.0 fF at ss and 715.9 fF at ff, whatever the temperature and supply. The kit's model has no temperature or voltage term, so the trim at each point answers only for the process corner of the capacitor and for the change of gm.

## Closest candidate

The closest candidate is triplet_i12u0_w5, the triplet at 12 uA per side with 5/1 um mirrors. Its record is build/input_stage/triplet_i12u0_w5/record.tcl, and sized/ota_do.tcl holds it with the cell renamed and the replica trim set on the OTA bench. It misses one bar. Its gm/go at 0.5x is 1876 at ff, 5.5 V, -40 C, the only one of its 24 points at 0.5x and 1x under 2000. Every other figure meets its bar.

| figure | triplet_i12u0_w5 |
|---|---|
| gm at 1x, tt, 3.3 V, 27 C | 45.01 uS |
| needed Itune | 0.733x (ff, 5.5 V, -40 C) to 1.525x (ss, 3.0 V, 125 C) |
| peak ratio | 1.440 at its worst (ff, 5.5 V, -40 C) |
| compression | -0.65 dB at its worst (ss, 3.0 V, 125 C) |
| lag at 1 MHz | 0.848 degree at its worst (ff, 3.0 V, 125 C) |
| gm/go at 2x | 1177 at its worst (ss, 3.0 V, 125 C) |
| sigma of gm1/gm2 | 2.50 % |
| worst Qd error of the first 40 | 2.30 % (seed 1, pair 11) |
| section supply estimate | 323.2 uA |

triplet_i12u0_w4, triplet_c3_i12u0_w4, triplet_c3_i12u0_w5 and doublet_n20_i12u0_w5 also miss one bar each. The two 4 um triplets miss gm/go at 2x by 62 % and 63 %, doublet_n20_i12u0_w5 misses the peak ratio by 27 %, and triplet_c3_i12u0_w5 misses gm/go at 0.5x by 10.5 % against 6.2 % for triplet_i12u0_w5.

Note that the margins are thin. The standard error of a sigma from 200 samples is about 5 % of it, and draws move when the netlist changes (the same triplet at 9.2 uA gave 2.55 % and 2.84 % in two runs whose only difference was the NMOS cascode bias), so 2.50 % against the 2.6 % bar is not a firm pass. The peak ratio is 3 % above its bar.

To make it pass, gm/go at 5.5 V and half the bias must rise by about 7 %. The cascode bias trades this against gm/go at twice the bias and 3.0 V (a PMOS top device at a sixth of the mirror's W/L gave 2128 at 0.5x but 523 at 2x on the schematic), so the bias cell of the section, which must track Itune from 0.5x to 2x, is where it belongs.

## What the study does not cover

- Everything is on the schematic. The lag here has no junction or wiring capacitance, and the row ota_lag after extraction is the real check.
- Mismatch is run only at tt, 3.3 V and 27 C and only at 1x, not over the Itune range or the corners.
- The Qd error counts gm1/gm2 only. The mismatch of C1 and C2, and that of the ITUNE distribution mirror (each OTA here has its own ideal IBIAS), are left out.
- The worst Qd error of 40 samples is a rough estimate of the tail.
- The trim assumes that f0d goes as gm/C with one 20 um x 20 um MIM unit standing for C1 and C2. Larger capacitors have a smaller edge term and spread a little less.
- The linear range is read at four points only, at their needed Itune, with the outputs held at the input common mode. The rows of the OTA hold it at 0.6x as well, and the section's own 1 MHz transient is still needed.
- The supply estimate is built from one OTA, with the bias cell counted as one OTA's own biasing plus ITUNE.
- No bar asks that every device be saturated. At an input common mode of 1.25 V the centre tail of the triplet is short of saturation at ss, 3.0 V (ota_do, the double-output transconductor, section Over the tuning range).
- The replica ratio is reported but not part of the pick.

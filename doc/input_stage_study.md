# Input-stage study of ota_do

The input stage of ota_do decides how much gm the tail current buys, how far the input can swing before the output current compresses, and how gm follows Itune. In the section these pull against each other. A degenerated stage has a wider linear range but less gm per current, so gm/go falls, and its gm may follow Itune more weakly, so the trim range must be wider. The current per side and the width of the PMOS and NMOS mirrors then trade matching and gain at twice the bias against the supply current. This study runs every combination of five input stages, three currents per side and two mirror widths on the schematic, and picks one.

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

Every figure comes from the project's own ngspice runs, one process per run folder, at most six at once. The decks start with the same header as those of the mirror study (Mirror study of ota_do, section What is measured).

| setting | value |
|---|---|
| models | combined models of sky130A under $PDK_ROOT ($PDK_ROOT/sky130A/libs.tech/combined): the continuous parameter and model files, corners/CORNER.spice with its specialized_cells.spice, and the rescap pair of the corner |
| corners | tt with typical R and C, ss with high R and C, ff with low R and C |
| statistics | MC_PR_SWITCH=0, and MC_MM_SWITCH=0 except in the mismatch decks (1), with `.option seed` set to the deck's seed |
| simulator | ngspice 45 in HSPICE compatibility mode (`set ngbehavior=hsa` in a .spiceinit in each run folder) |
| threads | one, from `set num_threads=1` in every deck and OMP_NUM_THREADS=1 |
| time limit | 1800 s per process, and a run that is stopped fails |

The 12 row points are tt, ss and ff at 3.0 and 5.5 V and at -40 and 125 C. Each candidate takes 27 runs.

| run | points | what it gives |
|---|---|---|
| bias sweep | the 12 row points and tt, 3.3 V, 27 C | at each Itune ratio of 0.5, 0.55, 0.6, 0.64, 0.7, 0.8, 0.9, 1.0, 1.1, 1.25, 1.4, 1.6, 1.8 and 2.0: gm at 1 kHz, gm/go with the inputs held, lag at 1 MHz against 1 kHz, replica ratio and the supply current; once per point, the capacitance of one 20 um x 20 um cap_mim_m3_1 |
| linear range | tt, 3.3 V, 27 C at 1x, and ff, 5.5 V, -40 C, ss, 3.0 V, 125 C and ff, 3.0 V, -40 C at the Itune ratio that each needs | the lin bench's peak_ratio and compression_db, each the worst over the input common modes 1.25, 1.5 and 1.75 V |
| mismatch | tt, 3.3 V, 27 C at 1x, seeds 1 to 10 | gm at 1 kHz of 20 pairs of OTAs per deck, 200 samples in all |

The bias sweep uses the OTA bench's fixture and drive and measures the way the OTA bench does. One process steps the Itune ratio with `alterparam bias` and `reset`, which rebuilds the circuit from the parsed deck without reading the models again. The bench's `Ibias` is `ibias*bias`, so the ratio scales the bias current. The tool checks that gm rises at every step of every sweep, which also shows that the bias really moved. The MIM unit has its own AC source, so it does not load the OTA.

### Trim

f0d goes as gm/C, and the section is sized at tt, 3.3 V, 27 C at 1x. At each row point the needed Itune ratio r is the one at which gm(r)/C at that point equals gm(1)/C at tt, 3.3 V, 27 C, with ln gm taken as linear in ln r between the steps of the sweep. A ratio below 0.5 or above 2 is out of reach. It is then reported as the end of the range, marked, and it fails its bar. alpha = ln(gm(2)/gm(0.5)) / ln 4 at tt, 3.3 V, 27 C shows how closely gm follows Itune and is not a bar.

The linear-range runs take the needed ratio of their point (rounded to four decimals), clamped to 0.5 to 2 with a note in the deck when it is out of reach. The ratio is set by a `.param bias=R` line after the bench's own `.param` line, since ngspice keeps the later definition. The tool checks that it took. The lin bench's gm at 1.5 V must match the sweep's gm interpolated at R within 1 %. Over all 120 lin runs they agreed within 0.04 %, and no ratio had to be clamped.

### Mismatch

Each mismatch deck holds 20 pairs of OTAs side by side, each OTA with its own ideal IBIAS and its own held outputs, and every instance draws its own mismatch. Samples are numbered seed by seed, so seed 1 gives samples 1 to 20 and seed 2 samples 21 to 40. sigma of gm1/gm2 is taken over all 200 samples (n - 1), and the worst Qd error is the greatest \|sqrt(gm1/gm2) - 1\| over the first 40, since Qd = sqrt(gm1 C2/(gm2 C1)). The tool fails a deck whose first two pairs come out equal, and fails the set when seeds 1 and 2 give the same first pair.

### Section supply

The section's supply current at Itune 2x is estimated from the bias sweep at tt, 3.3 V, 27 C at 2x. I_ota is the current from VDD of one OTA in the bench, with IBIAS and both replica branches (held at 1.5 V) included. I_rep is the current of the two replica branches, and I_bias is the OTA's own biasing, that is its IBIAS input and the drain currents of MBCP, MBPB and MPCN, which feed PB, VCP and VCN.

    core    = I_ota - I_bias
    section = core + (core - I_rep (1 - 0.34509/1.0592)) + (core - I_rep)/4 + I_bias + 10 uA

The first term is OTA1. OTA2 is the same OTA with its g'm2 replicas, which are 0.34509/1.0592 of OTA1's. OTA3 is the unit at a quarter of the current with no replicas. The bias cell is not designed yet. It will make these biases once for all three OTAs, which run at one current density, so it is counted as one OTA's own biasing plus ITUNE at 2x (10 uA).

### Pick

The bars are kept in lib/elk/study.tcl, and the generated tables below list them. A figure with several points meets its bar when every point does. Among the candidates that meet every bar, the one with the least section supply estimate is chosen, ties going to the smaller sigma of gm1/gm2 and then to the candidate listed first. When none meets every bar, the closest is named: the fewest missed bars, then the smallest worst shortfall as a fraction of its bar. Each of the nine bars in the table counts on its own, so a candidate that misses both the peak ratio and the compression has missed two. tests/study.test covers the bars, the pick, the trim solver, the supply estimate and the sample numbering.

## Results

The tables below are generated by tools/input_stage_study.tcl and copied unchanged from build/input_stage/table.md. They were made with

    tclsh tools/input_stage_study.tcl -jobs 7

@RUN@

@TABLE@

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
| section supply estimate | 323.3 uA |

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

Design review
=============

The plan was first reviewed before design work, from hand calculation,
single-device runs and small-signal models of the section (R1 to R10). The
layout and first sign-off of the transconductor then found R11 to R13, and a
second reading of the plan and the specification added S1 to S3. After that
the plan's transconductor was revised (current per side, linearised input
stage, bias cell), and the revision was checked against the requirements and
the plan with schematic runs of the candidate input stages, a section with
ideal OTA1 and OTA2 around a transistor OTA3, and the mismatch header of the
mirror study. These were scratch runs outside the project's tools. The
mismatch runs used the mirror study's deck header (the kit's combined models),
and the model set of the other runs was not recorded. No tool of the project
repeats them. Nothing was simulated after extraction in that check. T1 and
T2 come from the comparison of candidate stages that came before it, and M1
and M2 concern the bench runner and the model set. No requirement or limit
was eased.

A third round measured the first sign-off of the triplet cell and the bias
cell afresh: a DC sweep of the committed cell, fresh-seed mismatch runs with
the DC currents of the replica outputs, a sweep of mirror sizes against
offset and lag, and a schematic exploration of flatter input stages. These
were schematic runs outside the project's tools, with the kit's combined
models and one thread. The plan was revised from them (V1 to V3), and the
revision was reviewed from the requirements and the plan only (W1 to W7).

A fourth round tried the sizer on targets of other shapes, as a new user
would, each a short target file (X1 to X5). X4 and X5 were found while the
fixes of X1 and X2 were tested.

Each row gives the covering test, row or run, or the later part of the work
that builds it. Rows are named as in the sign-off configuration of the
section.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 32 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - PMOS mirror nodes at W/L = 10/4 um with three gates sit near 17 MHz,
       which lags 3.4 degrees at 1 MHz, moves f0n/f0d by -8 % with the RHP
       pair and raises Qd by 15 %
     - high
     - Mirrors, outputs and replicas at L = 1 um, each OTA lagging at most
       1 degree at 1 MHz. The sizer pre-distorts C2/C1 and 1/k1 in two fixed
       passes, ideal and drawn values kept apart
     - row ota_lag of biquad_hq after extraction; the mirror study; the
       pre-distortion and the qd_error and f0n_f0d_error rows come with the
       section
   * - R2
     - A quadratic fit of VIN/V2 folds the OTA lag into the s term, so Qd reads
       +27 % to +37 % with 100 MHz poles, and negative with 15 MHz poles
     - high
     - Fourth-order polynomial fit for D(s) and a (4, 2) rational fit with two
       reweighting passes for N(s), both held to ideal netlists with known
       poles
     - not built yet: the measurement tests come with the section benches
   * - R3
     - The section's 116 kOhm output into 2 pF gives a 237 ns time constant
       against a 45 ns track
     - high
     - A unity-gain buffer in the sample-and-hold, every bench driving it
       through 150 kOhm
     - not built yet: the sample_error row of sample_hold
   * - R4
     - At 5.5 V the boosted gate reaches 6.8 V while the hold node still holds
       the previous sample, so gate to drain exceeds 5.5 V
     - high
     - Boot capacitor charged from a clamped level near 3.0 V. The stress bench
       adds a power-up ramp and full-scale steps both ways
     - not built yet: vgs_max, vgd_max and vds_max rows and the stress-check
       tests
   * - R5
     - OTA3 sees about 14 times its stand-alone conductance because the
       replica drains end on VOUT, so a prediction from stand-alone OTAs misses
       the DC gain by 0.22 dB, and the RHP pairing leaves 0.06 dB of margin
     - high
     - LHP pair for the first-release section, every branch on V1, V2 and VOUT
       cascoded, OTAs characterised with the section's DC currents connected
     - row ota_gain guards the cascoded output of ota_do (at least 2000);
       tests split-2.0 to split-2.3 print and rank both pairings of pole
       pair A; the dc_gain_error row comes with the section
   * - R6
     - OTA3 at a quarter tail delivers 63 % of its tail at 100 kHz and
       0.5 Vpp, about -39 dBc of HD3
     - medium
     - None in the first release. HD3 stays a stretch row, printed
     - not built yet: distortion bench; see also S2
   * - R7
     - Conjugate pairing at 1e-9 rejects a double pair, and a nearly real
       pair comes back as two real roots that no rule places
     - medium
     - Clustering tolerance that grows with multiplicity, exact conjugates,
       two real roots allowed to form one quadratic factor
     - tests poly-2.0 to poly-2.3 (double and triple roots), poly-3.0 and
       poly-3.1 (nearly real pairs), poly-1.0 to poly-1.4 (first target)
   * - R8
     - Short mirrors match worse, so the 40-sample Qd row is missed
     - medium
     - A study of mirror pole against the 40-sample spread picks the mirror
       width and current. See R11 for what it found
     - the mirror study (Mirror study of ota_do, section Results); row
       qd_error_mc after extraction, not built yet
   * - R9
     - A guard-ring check in KLayout Python needs a second runtime
     - high
     - The check is written in Magic Tcl, with its own tests
     - not built yet: guard-ring check and its test with a gapped ring
   * - R10
     - About 250 ngspice runs plus drc, lvs, pex and two faults come near the
       60 min CI limit on 2 cores
     - low
     - One process per trim point, loops bounded by count
     - CI wall time in each closing note
   * - R11
     - At 2.3 uA per input side with 4/1 um mirrors the 40-sample spread of
       gm1/gm2 of two OTAs is 8.4 %, so the worst Qd sample is near 9 %. In
       moderate inversion a wider mirror hardly helps
     - high
     - At least 9.2 uA per side in every OTA, with every current density of
       the first sizing kept, and the mirror width chosen by the input-stage
       study. C1 and C2 follow the simulated gm of the chosen stage
     - the mirror study (Mirror study of ota_do, section Results); the
       input-stage study and its pick tests; row qd_error_mc after
       extraction, not built yet
   * - R12
     - pfet_g5v0d10v5 at L = 1 um shows a strong narrow-width effect, so a
       finger 5.92 % wider gives only 3.9 % more current at 2.3 uA
     - medium
     - The replica finger width carries a correction factor (replica_trim)
       set from the OTA bench, kept apart from the ideal 1/k1
     - row ota_replica_ratio at the 12 row points after extraction; tests
       ota-1.1 and ota-1.2 check the drawn replica finger
   * - R13
     - At twice the nominal bias, 3.0 V and 125 C the cell's own cascode
       bias (a W/L = 1/8 um PMOS diode) needs 2.7 V, the output cascodes
       leave saturation and gm/go falls to about 450. At half the bias and
       125 C the lag reaches 0.94 degree on the schematic
     - medium
     - A bias cell makes every cascode bias from a branch that follows
       Itune. Every branch of the section must stay in saturation from 0.5x
       to 2x at every corner. Not met yet: six devices of ota_do are short
       of saturation at twice the bias (see B3)
     - rows ota_gain_low_bias and ota_gain_high_bias, bias_cell_ratio,
       bias_side_ratio and bias_startup after extraction, all met in the
       sign-off run on commit c417e8f (gm/go at least 1075 at twice the
       bias); the saturation survey of both cells (Saturation survey of
       bias_tune and ota_do), listed misses survey-6.1 and survey-5.0,
       pending row elk:size:section:saturation
   * - B1
     - At half the bias, 5.5 V and -40 C (ff) gm/go of ota_do was 1876 on
       the schematic. About 10.8 nS of its 15.8 nS go was the drain-to-bulk
       current of the PMOS cascode MCOP (3.4 nA at 3.7 V), which leaves
       through the well and bypasses the cascode, so no cascode bias can
       shield it
     - high
     - Every PMOS cascode, and its copy in the bias cell, sits in its own
       well with its bulk on its source, so the current returns through
       the cascode. The triode top of the VCP stack moved to 3.5 times less
       W/L than the PMOS mirror, and to 2.5 times with the 6/2 um mirrors of the second input-stage study
     - row ota_gain_low_bias after extraction (least 2561 at ff, 3.0 V,
       125 C in the sign-off run of the bias cell's commit)
   * - B2
     - The lag at 1 MHz grows as the bias falls, because the mirror and
       cascode poles follow gm. At half the bias, 3.0 V and 125 C it is up
       to 1.019 degree after extraction (ss and tt), over the 1 degree that
       holds at nominal bias
     - medium
     - The wider tails and the new NMOS cascode bias together took about
       0.2 degree off at every bias after extraction. No more in
       this cell: the trim needs no less than 0.733x, and the sizer's
       pre-distortion of C2/C1 and 1/k1 is made at the trimmed bias
     - stretch rows ota_lag_low_bias and ota_lag_high_bias beside row
       ota_lag
   * - B3
     - At an input common mode of 1.25 V the centre tail MTAILC was short of
       saturation at every corner at twice the bias (187 mV at ss, 3.0 V,
       125 C) and at nominal bias (53 mV), and MTAILA, MTAILB (7 mV) and
       the NMOS cascode MCNMD (76 mV at ff, 5.5 V, 125 C) were short at
       twice the bias
     - medium
     - The NMOS triode bottom went from an eighth to a sixth of the
       mirror's W/L, and the tails and the Itune diode to three times their
       fingers. ota_do's doublet has no centre pair and no centre tail.
       On its netlists (commit 7129b48) the survey
       finds six devices short, at twice the bias only: MCOP, MCRP and MCRN
       with the outputs at 1.75 V (-112.8 mV at ss, 3.0 V, 125 C), MCNMD
       at 1.25 V (-47.5 mV at ss, 5.5 V, 125 C) and the tails MTAILA and
       MTAILB (-8.2 mV at ss, 3.0 V, -40 C). A drain sweep of MCOP puts its
       knee 1.8 mV above its vds, because BSIM4's vdsat is pessimistic for
       the L = 4 um cascode in moderate inversion
     - the saturation survey and its drain-sweep cross-check (tests
       survey-6.1 and survey-5.0, both listed misses); pending row
       elk:size:section:saturation
   * - S1
     - No row holds Qn, so a g'm2 replica of wrong sign or size passes every
       row while the gain at 1 MHz is 3.2 dB high
     - high
     - Row qn_error (signed Qn of the fitted zero pair against the sized Qn,
       within 5 %), with a fault that swaps the g'm2 replica currents
     - not built yet: the section benches with row qn_error, pending until
       then, and its fault
   * - S2
     - OTA3 must steer gm3 (V2 - VOUT), which is 4.96 VIN at 1 MHz, but its
       current cannot exceed its tail. A plain pair overloads near 27 mV
       peak input
     - high
     - Every OTA of the section gets the multi-tanh doublet chosen by the
       second input-stage study, OTA3 (ota_sum) at a quarter of the
       current. See F1 for the current it must deliver
     - rows ota_lin_peak_ratio and ota_lin_compression at nominal and 0.6x
       bias after extraction (compression met at nominal bias, missed at
       0.6x bias and -40 C, pending row); row vout_compression of the
       section, pending until the section exists
   * - S3
     - Clock drivers and the cascode gate on the 5.5 V supply see more than
       5.5 V in transients, because coupling overshoots the rails
     - high
     - Clock drivers and the cascode gate run from an internal rail clamped
       below 5.5 V, with a level shifter into it
     - not built yet: the clamped internal rail of the sample-and-hold and
       its stress rows vgs_max, vgd_max and vds_max
   * - T1
     - A Krummenacher-Joehl pair with its triode devices' gates on the
       inputs grows the 10 % compression point only from 48 to 68 mV at
       this current density, while gm falls four to 28 times, because the
       triode devices inherit the pair's overdrive of about 0.09 V
     - high
     - Dropped from the candidate stages
     - the input-stage study report
   * - T2
     - The multi-tanh doublet (45/2 and 5/2 um) holds 0.29 V within 1 dB,
       but its gm depends to first order on the offsets of its sub-pairs.
       Over 40 samples gm1/gm2 spreads by 4.60 % and the worst Qd sample is
       5.05 %. Enlarging every device cuts the spread but lags 1.36 degree
       at TT
     - high
     - Matching is a bar of the input-stage study. Its doublets enlarge
       only the narrow devices (1.5, 1.6 or 1.73 x 2 / 8 um). The pick,
       d150_i12u0_w6_l2_t2u5, is the closest of 32 candidates and misses
       the offset bar (sigma of VOUT - VIN 60.3 mV against at most 45 mV)
     - the input-stage study and its pick tests; row qd_error_mc after
       extraction, not built yet
   * - F1
     - At FF and -40 C, with Itune trimmed to about 0.64x, OTA3's peak demand
       is 1.19 times its tail with the doublet, although the voltage-driven
       compression bar passes at -0.77 dB. A section with a transistor OTA3
       there gives +2.7 dB and 17.5 % HD3 at VOUT (a scratch schematic run
       outside the project's tools, with ideal OTA1 and OTA2, whose model set
       was not recorded; no tool of the project repeats it)
     - high
     - The peak output current of the stage must be at least 1.4 times
       gm x 0.304 V at the trimmed bias of the typical, fast and slow
       corners. The section's swing bench runs at the trimmed Itune at every
       point of the rows, at f0d and at 0.64 f0d
     - the peak current bar of the input-stage study, and its fundamental
       bar about minus the one-sigma offset, which the pick misses by
       +1.22 dB at ff, 5.5 V, -40 C; rows ota_lin_peak_ratio (met at all 24
       points after extraction, least 1.443) and ota_lin_compression
       (missed at 0.6x bias and -40 C, pending row) at nominal and 0.6x
       bias; row vout_compression, pending until the section exists
   * - F2
     - The Qd row was one draw of 40 samples. With sigma of gm1/gm2 at
       3.66 % a fresh draw exceeds 4 % in about 69 % of cases, and the draws
       move when a layout edit reorders devices
     - high
     - A bar on sigma of gm1/gm2, at most 2.6 % over 200 samples, besides
       the worst of 40 within 4 %
     - the sigma bar of the input-stage study; row qd_error_mc after
       extraction, not built yet
   * - F3
     - With gm near 55 uS and 1 um cascodes, gm/go of a main OTA is about
       2000 at TT with no margin, so the study's gm/go bar could not be met
       at the corners
     - medium
     - Output cascodes at L = 4 um, each PMOS cascode with its bulk on its
       source (see B1). OTA3's gm/go of about 300 in the section is allowed
       for in the Table 1 prediction
     - row ota_gain after extraction; the Table 1 DC gain invariant, not
       built yet
   * - F4
     - The sample-and-hold text still gave 116 kOhm for the section's
       output, which is now 1/gm3, about 70 to 130 kOhm
     - low
     - Numbers brought up to date in the plan's Sample-and-hold section.
       The 150 kOhm source of every sample-and-hold bench stays above the
       section's output resistance
     - not built yet: row sample_error of sample_hold, driven through
       150 kOhm
   * - M1
     - A parameter passed to a generated bench was written ahead of the
       bench's own .param line, and ngspice keeps the later definition, so
       it was silently dropped
     - medium
     - The bench runner writes the run's parameters after every line of the
       deck, just ahead of .end
     - tests measure-2.0 to measure-2.7 (a parameter that the deck also
       defines, with and without a control block, and one that only the run
       defines)
   * - M2
     - The kit's ngspice library and its combined models give about 20 %
       different gm/go and 10 % different lag on the same cell, and the
       notes did not say which made their figures
     - medium
     - Every simulation uses the combined models that signoff uses, found
       through PDK_ROOT alone, and every note names the models and ngspice
       options of its figures
     - the settings of the mirror study (Mirror study of ota_do, section
       What is measured) and of the gm/ID tables (Sizer core, section gm/ID
       tables); test tables-1.1 on the model line of every table; make and
       the CI script stop when PDK_ROOT is unset
   * - V1
     - The compression bar was one-sided, so the first study chose a
       triplet whose gm rises 39 % at 0.2 V (59 % at ff, -40 C). Its
       fundamental grows 1.74 dB at 0.304 V at tt and 2.56 dB at ff, 5.5 V,
       -40 C, with HD3 near -30 dBc, and row ota_lin_compression passed
       every one of its 24 values
     - high
     - The fundamental is bounded within 1 dB in both directions, the
       incremental gm within 10 % for inputs up to 0.1 V, and row
       vout_compression in both directions. The input stage is a
       multi-tanh doublet near its flattest ratio
     - rows ota_lin_compression (two-sided) and ota_lin_flatness after
       extraction; tests lin-1.5, lin-2.2 and lin-2.3 (an expanding
       stand-in); the second input-stage study; row vout_compression,
       pending until the section exists
   * - V2
     - The two replica outputs of one OTA differ by 5.4 % at one sigma
       (0.70 uA). Through 1/gm3 the three OTAs put about 100 mV at one
       sigma and 240 mV in the worst of 40 samples on VOUT. The offset is
       the relative DC mismatch times 4.237 times I1/gm1, so it grows with
       the linearisation
     - high
     - The input-stage study estimates the offset of every candidate from
       the DC currents of its replica outputs and its input offsets, and
       bounds its sigma. The mirrors may be longer, and OTA3's NMOS mirror
       longest. Row vout_offset on the section
     - the offset estimate of the input-stage study, held against a direct
       run of one sample's three OTAs; row vout_offset, not built yet
   * - V3
     - Mirror matching was taken to improve with narrower devices. Over 200
       samples the DC error of a diode and its copy is about 3.7 %·um / L
       at 12 uA, nearly independent of W
     - medium
     - Matching is bought with length, and the lag it costs is weighed in
       the study
     - the mismatch decks of the input-stage study (mirror lengths of 1,
       1.5 and 2 um)
   * - W1
     - Offset and range were bounded apart. A sample at the offset bar,
       trimmed at ff, 5.5 V, -40 C, needs 0.376 V from OTA3 at 0.88 of its
       tail, and nothing measured the swing about an offset
     - high
     - The peak and fundamental bars also hold about plus and minus the
       candidate's one-sigma offset at OTA3's input. The swing over the 40
       samples is printed as stretch row vout_compression_mc
     - the lin runs about the offset in the input-stage study; stretch row
       vout_compression_mc, not built yet
   * - W2
     - The product check scaled numerator and denominator to unit constant
       terms, so a wrong overall gain (K = 1 in place of 1.024741) would
       pass
     - high
     - H(0) of the product is held to 1e-6 as well. A numerator with no
       constant term is refused
     - tests size-1.0 and size-2.0 (the gain error of the committed records,
       and a planted error in the integrator's gm ratio), size-6.0 (K forced
       to 1), size-6.2 and size-6.5 (a scale factor recorded but not
       applied), target-7.0 (a numerator without a constant term)
   * - W3
     - An offset bound on one draw of 40 fails a fresh draw about one time
       in four near the estimated design point, and VOUT - VIN also carries
       the input offsets of OTA1 and OTA3
     - high
     - A bar on sigma over 200 samples (45 mV) with the input offsets
       included, and the section's row at 150 mV per sample, about 3.3 sigma
     - the offset bar of the input-stage study; row vout_offset, not built
       yet
   * - W4
     - The plan's mirror figures seemed to contradict each other: a 3.7 % DC
       error per mirror predicts 4 to 5 % for gm1/gm2, while 1.9 to 2.9 %
       was measured
     - medium
     - Both figures are stated. gm1/gm2 follows the small-signal gains, the
       offset follows the DC error
     - the mismatch decks of the input-stage study, which print both the
       replicas' DC currents and the small-signal gm of every sample
   * - W5
     - The plan implied k2 > 0 for the left-half-plane zeros. Both pairings
       of pole pair A need k2 < 0, and a wrong sign moves only Qn and the
       gain near f0d
     - minor
     - Plan text corrected
     - row qn_error and its swapped-replica fault, not built yet
   * - W6
     - If the doubled-W fault reached the schematic that the sizer
       pre-distorts from, the correction would set 1/k1 back and the
       f0n/f0d row would pass
     - minor
     - A correction factor outside 0.9 to 1.1 stops the sizer
     - not built yet: a pre-distortion test with a doubled replica
   * - W7
     - The buffer's input range of 1.25 to 1.75 V left no room for the
       section's offset
     - minor
     - The buffer's range is 1.1 to 1.9 V
     - not built yet: the range row of sample_hold
   * - X1
     - A zero pair exactly on the imaginary axis was refused, and one within
       rounding of it was split as a right-half-plane pair with Q of about
       -7e29, while the size command printed Qn = Inf
     - high
     - A pair within 1e-9 of its magnitude of the axis is placed on it with
       Qn = infinity, and sized with k2 = -k1 C2/C1. A pole pair on or right
       of the axis stays an error
     - tests poly-8.2 to poly-8.5, split-7.0 to split-7.8 and size-5.0 to
       size-5.5 (a notch on, 1e-12 off and just outside the tolerance, and
       a fifth-order elliptic target with two pairs on the axis)
   * - X2
     - A target with H(0) other than 1 and no real pole was refused without
       saying what the user could do
     - minor
     - The message gives the gain left over in dB and names option
       -dc unity, which scales the numerator to H(0) = 1 and keeps the factor
       in the record
     - tests split-8.0 to split-8.5, size-6.1 to size-6.8 (a fourth-order
       Chebyshev target normalized to a 0 dB peak)
   * - X3
     - The gm/ID tables scaled one 5 um finger by W/5, and the kit's models
       give 1.86 times the nfet gds per um at 4 um, so a 4 um finger read
       gds 46 % low
     - high
     - Tables at two reference finger widths in every model bin that the
       cells draw, blended in 1/W inside the finger's own bin
     - tests tables-4.5 to tables-4.8 (fingers of 4 and 1 um on the grid)
       and tables-5.0 to tables-5.6 (off the grid, against ngspice)
   * - X4
     - Records held twelve significant digits, and a zero pair just outside
       the axis tolerance (Q of 2.3e8) then failed the product check by
       1e-4, because the s term of its numerator is the difference of two
       nearly equal terms
     - medium
     - Records write each number in the shortest form that reads back to
       the same double
     - tests size-5.3 and size-6.9
   * - X5
     - With the zeros on the axis the s term of the target is zero and is
       compared against the largest coefficient, so a 1e-5 error in k2 of
       section A of the elliptic target passed the product check
     - medium
     - The product check also requires every zero pair that the target has
       on the axis to come back on it, within the same tolerance
     - tests size-5.6 to size-5.8
   * - Y1
     - Port table gave input common mode 1.25 to 1.75 V; outputs at 1.75 V
       and twice the bias fail row ota_gain_high_bias
     - medium
     - Notes state the section's 1.5 V DC level; this misses no requirement
     - test survey-6.1 (a listed miss)

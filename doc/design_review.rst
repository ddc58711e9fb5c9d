Design review
=============

The plan was reviewed before design work from hand calculation, single-device
runs and small-signal models of the section. A second reading of the plan and
the specification added cases S1 to S3. Rows R11 to R13 were found while the
transconductor was sized. Each row gives the covering test or run, or the
later part of the work that builds it.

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
     - doc/mirror_study.md from tools/mirror_study.tcl; qd_error_mc row after
       extraction comes with the section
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
     - At 2.3 uA per input side and L = 1 um the 40-sample spread of gm1/gm2
       of two OTAs is about 8 %, so the worst Qd sample is near 9 %. In
       moderate inversion a wider mirror hardly helps
     - high
     - ota_do runs 9.2 uA per side at the same current densities, which
       brings the worst Qd sample under 4 %. gm rises fourfold, so C1 and C2
       must rise with it (C1 near 24 pF for f0d = 1.00 MHz)
     - doc/mirror_study.md; row ota_gm; the capacitor sizing comes with the
       sizer
   * - R12
     - pfet_g5v0d10v5 at L = 1 um shows a strong narrow-width effect, so a
       finger 5.92 % wider gives only 3.9 % more current at 2.3 uA
     - medium
     - The replica finger width carries a correction factor (replica_trim)
       set from the OTA bench, kept apart from the ideal 1/k1
     - row ota_replica_ratio at the 12 points; tests/cell.test checks the
       drawn width
   * - R13
     - ota_do at twice its nominal bias (18.4 uA per side), 3.0 V and 125 C:
       the VCP diode at L = 8 um needs 2.7 V, VCP falls to 0.29 V, the output
       cascodes leave saturation and gm/go drops to about 450. At half the
       bias and 125 C the lag reaches 0.94 degree on the schematic
     - medium
     - None in ota_do. The section needs about 1.6x Itune only when slow and
       hot, where 450 still costs under 0.1 dB of DC gain. The bias cell,
       which makes every cascode bias from ITUNE, must track Itune over 0.5x
       to 2x, with bias devices at the cascodes' own length
     - schematic runs of the OTA bench at 0.5x and 2x bias (closing note of
       this part); the dc_gain_error row at the trimmed Itune comes with the
       section
   * - S1
     - No row holds Qn, so a g'm2 replica of wrong sign or size passes every
       row while the gain at 1 MHz is 3.2 dB high
     - high
     - Row qn_error (signed Qn of the fitted zero pair against the sized Qn,
       within 5 %), with a fault that swaps the g'm2 replica currents
     - not built yet: pending row biquad_hq:spec:qn_error; the fault comes
       with the section
   * - S2
     - OTA3 must deliver gm3 times VOUT - V2, which is 4.96 VIN at 1 MHz, but
       its current cannot exceed its tail. It overloads near 27 mV peak input
     - high
     - Still open. All input pairs must be degenerated alike, tracking Itune,
       and the tails sized for 0.25 V peak at VOUT at f0d, checked by a 1 MHz
       transient before the section is laid out
     - pending row biquad_hq:spec:vout_compression; the mechanism was seen on
       ota_do alone (doc/ota_do.md, linear range)
   * - S3
     - Clock drivers and the cascode gate on the 5.5 V supply see more than
       5.5 V in transients, because coupling overshoots the rails
     - high
     - Clock drivers and the cascode gate run from an internal rail clamped
       well below 5.5 V that follows VDD at low supply, with a level shifter
       into it
     - not built yet: pending row elk:sample_hold:sizing and the stress rows
       of sample_hold

# Sizer core

The sizer turns a rational target H(s) into the ideal component values of Fig. 2 sections and a lossy integrator. It reads the target, finds the roots of both polynomials with its own root finder, groups them into quadratic factors, pairs each zero pair with a pole pair, and solves equations (7) and (8) of "Improved Biquad Structures Using Double-Output Transconductance Blocks for Tunable Continuous-Time Filters" (Section 2) for gm1, gm2, gm3, k1, k2, C1 and C2. The figures of the sizer come from `bin/elkbiquadsizer split targets/inverse_gaussian5` and `make sized` on the commit that added this note, with no simulation. The gm/ID tables at the end come from ngspice, and their section names the models and options of those runs.

## Targets

A target file holds one key a line, and `#` starts a comment.

| key | value |
|---|---|
| name | one lower-case word, the file's name when left out |
| numerator | coefficients in ascending powers of the normalized s |
| denominator | the same, for the denominator |
| scale | the frequency in Hz of w = 1 |
| supply | the supply window in V, low and high |
| temperature | the temperature window in C, low and high |

The reader refuses a missing or empty coefficient list, a word where a number belongs, a zero leading coefficient, a numerator of higher degree than the denominator, a denominator root on or right of the imaginary axis, a scale that is not positive, and a window outside what the gm/ID tables cover (3.0 to 5.5 V, -40 to 125 C). Every message names the file and the line. The size command writes its record only after the record has passed the product check, so a bad target leaves nothing behind.

targets/inverse_gaussian5 holds equation (16) of the paper's Section 4 with w = 1 at 1 MHz.

## Roots and factors

The roots are found by Aberth iteration from a circle at the geometric mean of the root magnitudes, turned 0.7 rad off the real axis. A root stops moving once its residual is at the rounding level of the evaluation, and the iteration gives up with an error after 500 steps. Each root then gets up to three Newton steps on the original coefficients, each kept only where it lowers the residual.

A multiple root comes back only to about epsilon^(1/m) (a double pair of (s^2+s+1)^2 (s+1) spreads by about 1e-8), so roots are clustered. Around each root the largest group whose spread from its mean is within 10 epsilon^(1/m) of its magnitude becomes one root of multiplicity m. The mean of the group is polished by Newton steps on the (m-1)th derivative, where the multiple root is a simple one. Complex roots are then matched with their mirror images, nearest first, and each pair is made exactly conjugate. A root that has no mirror image must be real, so its imaginary part is dropped, unless it is larger than 1e-6 of its magnitude, which is an error.

Each conjugate pair becomes a quadratic 1 + s/(w0 Q) + s^2/w0^2. Real roots of one sign are paired into quadratics, closest first, until at most one is left. A nearly real pole pair is therefore one section with Q just under 0.5, and the one real pole left over is the lossy integrator. A single real zero has no place in a Fig. 2 section and is refused.

The first target splits as the architecture's table says.

| factor | w0 | Q | use |
|---|---|---|---|
| pole pair A | 1.774743 | 0.917043 | section A |
| pole pair B | 1.572711 | 0.563021 | section B |
| real pole | 1.523877 | | lossy integrator, K = H(0) = 1.024741 |
| zero pair Z1 | 0.862209 | 0.613645 | left half plane |
| zero pair Z2 | 0.862209 | -0.613645 | right half plane |

## Pairing zeros with poles

Every assignment of zero pairs to distinct pole pairs is a candidate. Each section of a candidate is sized with gm1 = gm2 = 1, w0d = 1 and gm3 = gm1/4, and scored three ways.

| score | what it is |
|---|---|
| dc | \|g'm1/gm3 - 1\| + \|g'm2/gm3\| + (1 + \|g'm1/gm3\| + \|g'm2/gm3\|), the bound on the DC gain error in units of one OTA's go/gm. The last term is OTA3 loaded by the replica drains that end on VOUT |
| shift | the change of f0n/f0d in percent when every transconductance of the section has one pole at 15 w0d, from the exact roots of VOUT/V2 and VIN/V2 with that pole |
| replica | 2 (1/k1 + 1/\|k2\|), the replica current of OTA1 and OTA2 in units of the unit OTA's current per side |

A candidate's dc and replica scores are the sums over its sections, and its shift is that of its worst section. Each score is divided by the worst candidate's, and the least sum of the three wins. Candidates whose sums agree within 1e-9 are taken by name, so that the order in which they are listed never decides.

The first-release section is sized alone, so only pole pair A is scored.

| candidate | dc (x go/gm) | f0n/f0d shift | replica (x Iside) | score |
|---|---|---|---|---|
| A:Z1, zeros in the left half plane | 11.234 | -0.569 % | 2.809 | 0.969, chosen |
| A:Z2, zeros in the right half plane | 25.866 | -5.675 % | 6.466 | 3.000 |

The left-half-plane pair wins on every score, as the architecture expects. Note that our shift figures differ from the architecture's -0.3 % and -8 %, which came from another estimate of the lag. The ranking is the same. For the whole filter both sections count together, and the other pairing wins.

| candidate | dc | shift | replica | score |
|---|---|---|---|---|
| A:Z1 B:Z2 | 49.440 | -8.807 % | 12.360 | 3.000 |
| A:Z2 B:Z1 | 42.953 | -5.675 % | 10.738 | 2.382, chosen |

The shift score is held by tests/split.test against a first-order hand calculation (the root shift -p1(z0)/p0'(z0)) with the pole at 1000 w0d, where the two agree within 1 %.

## Section values

Equations (7) and (8) are solved with the three free choices of the architecture: gm1 = gm2, gm3 = gm1/4, and either gm1 or C1 given. Then C1 = gm1/(w0d Qd), C2 = Qd^2 C1, k1 = (w0n/w0d)^2 gm1/gm3, and k2 follows from Qn. A section without a zero pair has no OTA3 and no replicas. The lossy integrator is gm_a into C, loaded by gm_b as a resistor, with K = gm_a/gm_b and wp = gm_b/C.

The unit gm is 50 uS, the architecture's starting point, until the input-stage study gives the simulated gm of the chosen OTA.

| record | command | C1 | C2 | k1 | k2 |
|---|---|---|---|---|---|
| sized/biquad_hq.tcl | `size targets/inverse_gaussian5 -section A -f0d 1e6 -name biquad_hq` | 8.678 pF | 7.298 pF | 0.944091 | -2.89785 |
| sized/inverse_gaussian5.tcl, section A | `size targets/inverse_gaussian5` | 4.890 pF | 4.112 pF | 0.944091 | -0.459988 |
| sized/inverse_gaussian5.tcl, section B | the same | 8.987 pF | 2.849 pF | 1.20223 | -0.766800 |

The first-release section places pole pair A at 1.00 MHz, so its frequency scale is 1 MHz/1.774743 = 563.46 kHz. The whole filter runs at the target's own 1 MHz scale, and its integrator has gm_a = 51.237 uS, gm_b = 50 uS and C = 5.222 pF.

A sizing record is a Tcl dict written by the sizer, with the command that wrote it on its first line. It keeps the target's normalized factors, the response computed back from the values (f0d, Qd, f0n, Qn in Hz), the component values with 12 significant digits, and every pairing candidate with its scores.

## Product check

The sections are rebuilt from the values in the record, their polynomials are carried back to the normalized s, and their product is held to the target coefficient by coefficient after both are scaled to a unit constant term, within 1e-6 relative. H(0) is held to the integrator's K within the same bound. A section record is held to its own pole and zero factors instead. The largest mismatch of the committed records is 2.4e-11 (the numerator of the whole filter). tests/size.test plants an error of 1e-5 in each of the 24 values of the two records, one at a time, and every one fails the check, while an error of 1e-8 passes.

## gm/ID tables

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 in one ngspice process for each of tt, ss and ff, with the kit's combined models (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER`), and writes tests/cases/tables/sky130A_CORNER.tbl. Inside each process the length is stepped by alterparam and reset, which do not load the model file again, and the temperature by `option temp`. Each table covers VGS and VDS from 0 to 5.5 V in 0.1 V and 0.25 V steps, L of 0.5, 1, 2, 4 and 8 um and temperatures of -40, 27 and 125 C, at one finger of W = 5 um with the source tied to the body. The pfet is stored as VSG, VSD and the magnitude of ID. The header of each table gives its grid, units, the model line, the ngspice version and the command that wrote it. The committed tables were made by ngspice 45 in HSPICE compatibility mode, from a .spiceinit holding `set ngbehavior=hsa` in each run folder, with one thread (`set num_threads=1` in the deck and OMP_NUM_THREADS=1). `make` writes the same tables into build/tables, and sign-off holds them byte for byte to the committed copies.

elk::tables::lookup returns ID, gm, gds and the intrinsic capacitances (cgg, cgs, cgd, cdd) at a swept length. It blends neighbouring grid points in the logarithm where both have one sign, because a linear blend misses the exponential weak-inversion current by tens of percent, and places temperature by 1/T. L is not interpolated, since a blend in ln(L) between 0.5 and 1 um missed gds by 60 %. Any point outside the grid is refused, and so is a missing, truncated or garbled table.

tests/tables.test holds looked-up points against direct ngspice operating-point runs of the same devices. Those runs use the model line of the table, the same .spiceinit and one thread, and print with `set numdgt=10`. On the grid they agree within 0.03 %. Between grid points in VGS, VDS and temperature at once (nfet at L = 2 um, VGS 1.45 V, VDS 2.6 V, 75 C) ID is 0.6 % and gm 1.3 % low. Off the grid the lookup is worst near threshold and in triode, where gds can be off by more than half, so the tables serve first sizing and not sign-off. The width is scaled linearly from 5 um, which holds for the pfet within 1 % at 4 um. It does not hold for gds of the nfet, whose model gives 1.6 to 1.9 times the gds per um at 4 um for L of 1 um and up. Test tables-4.5 shows this and is listed in tests/misses until the tables get a second width.

## Timing

`tclsh tools/time_sizer.tcl` reads the first target, sizes both records and runs both product checks in 11.2 ms a run (mean of 20 runs, on the commit that added this note).

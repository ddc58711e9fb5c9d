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

The reader refuses a missing or empty coefficient list, a word where a number belongs, a zero leading coefficient, a numerator without a constant term (a zero at s = 0, which no section that passes DC can place), a numerator of higher degree than the denominator, a denominator root on or right of the imaginary axis, a scale that is not positive, and a window outside what the gm/ID tables cover (3.0 to 5.5 V, -40 to 125 C). Every message names the file and the line. The size command writes its record only after the record has passed the product check, so a bad target leaves nothing behind.

targets/inverse_gaussian5 holds equation (16) of the paper's Section 4 with w = 1 at 1 MHz. The test targets in tests/cases/targets are a lowpass notch (hand-written), and a fifth-order elliptic and a fourth-order Chebyshev lowpass, both written by tests/cases/targets/make_targets.tcl, which checks their ripple before it writes them.

Every Fig. 2 section has a DC gain of exactly 1, so H(0) of the target must be carried by the lossy integrator. A target with H(0) other than 1 and no real pole is refused by `split` and `size`, and the message gives the gain that is left over in dB. Option `-dc unity` scales the numerator so that H(0) = 1. The factor is printed, kept in the record as dc_scale, and applied to the target again by the product check.

```
$ bin/elkbiquadsizer size tests/cases/targets/chebyshev4
elkbiquadsizer: H(0) = 0.944061 (-0.500 dB) is left over: the target has no real pole for a lossy integrator, and every Fig. 2 section has a DC gain of exactly 1. Option -dc unity scales the numerator to H(0) = 1
$ bin/elkbiquadsizer size tests/cases/targets/chebyshev4 -dc unity | tail -2
numerator scaled by 1.05925 (+0.500 dB) to H(0) = 1 (-dc unity)
product check: numerator 0, denominator 1.4e-16, H(0) 0 relative (limit 1e-06)
```

## Roots and factors

The roots are found by Aberth iteration from a circle at the geometric mean of the root magnitudes, turned 0.7 rad off the real axis. A root stops moving once its residual is at the rounding level of the evaluation, and the iteration gives up with an error after 500 steps. Each root then gets up to three Newton steps on the original coefficients, each kept only where it lowers the residual.

A multiple root comes back only to about epsilon^(1/m) (a double pair of (s^2+s+1)^2 (s+1) spreads by about 1e-8), so roots are clustered. Around each root the largest group whose spread from its mean is within 10 epsilon^(1/m) of its magnitude becomes one root of multiplicity m. The mean of the group is polished by Newton steps on the (m-1)th derivative, where the multiple root is a simple one. Complex roots are then matched with their mirror images, nearest first, and each pair is made exactly conjugate. A root that has no mirror image must be real, so its imaginary part is dropped, unless it is larger than 1e-6 of its magnitude, which is an error.

Each conjugate pair becomes a quadratic 1 + s/(w0 Q) + s^2/w0^2. A pair whose real part is within 1e-9 of its magnitude lies on the imaginary axis (a notch, or the finite zeros of an elliptic or inverse Chebyshev response). It is placed exactly on the axis with Q = infinity, and the polynomial is corrected with it: it is divided by the pair's quadratic as found, and multiplied by the quadratic on the axis. The same 1e-9 is the target reader's bound for poles, so a pole pair that close to the axis is refused. Real roots of one sign are paired into quadratics, closest first, until at most one is left. A nearly real pole pair is therefore one section with Q just under 0.5, and the one real pole left over is the lossy integrator. A single real zero has no place in a Fig. 2 section and is refused.

The first target splits as the architecture's table says.

| factor | w0 | Q | use |
|---|---|---|---|
| pole pair A | 1.774743 | 0.917043 | section A |
| pole pair B | 1.572711 | 0.563021 | section B |
| real pole | 1.523877 | | lossy integrator, K = H(0) = 1.024741 |
| zero pair Z1 | 0.862209 | 0.613645 | left half plane |
| zero pair Z2 | 0.862209 | -0.613645 | right half plane |

The elliptic test target has both zero pairs on the axis.

```
$ bin/elkbiquadsizer split tests/cases/targets/elliptic5
factor             w0          Q  use
pole A       1.016329   5.750847  section A
pole B       0.742912   1.290570  section B
real pole    0.410016             lossy integrator, K = 1.000000
zero Z1      2.644941   infinity  imaginary axis
zero Z2      1.735283   infinity  imaginary axis
```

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

Equations (7) and (8) are solved with the three free choices of the architecture: gm1 = gm2, gm3 = gm1/4, and either gm1 or C1 given. Then C1 = gm1/(w0d Qd), C2 = Qd^2 C1, k1 = (w0n/w0d)^2 gm1/gm3, and k2 follows from Qn. Zeros on the axis need 1 + k1 C2/(k2 C1) = 0, so k2 = -k1 C2/C1, and the response computed back from the values gives Qn = infinity wherever 1/(2 Qn) is within the 1e-9 of the axis. A section without a zero pair has no OTA3 and no replicas. The lossy integrator is gm_a into C, loaded by gm_b as a resistor, with K = gm_a/gm_b and wp = gm_b/C.

The unit gm is 50 uS, the architecture's starting point, until the input-stage study gives the simulated gm of the chosen OTA.

| record | command | C1 | C2 | k1 | k2 |
|---|---|---|---|---|---|
| sized/biquad_hq.tcl | `size targets/inverse_gaussian5 -section A -f0d 1e6 -name biquad_hq` | 8.678 pF | 7.298 pF | 0.944091 | -2.89785 |
| sized/inverse_gaussian5.tcl, section A | `size targets/inverse_gaussian5` | 4.890 pF | 4.112 pF | 0.944091 | -0.459988 |
| sized/inverse_gaussian5.tcl, section B | the same | 8.987 pF | 2.849 pF | 1.20223 | -0.766800 |

The first-release section places pole pair A at 1.00 MHz, so its frequency scale is 1 MHz/1.774743 = 563.46 kHz. The whole filter runs at the target's own 1 MHz scale, and its integrator has gm_a = 51.237 uS, gm_b = 50 uS and C = 5.222 pF.

A sizing record is a Tcl dict written by the sizer, with the command that wrote it on its first line. It keeps the target's normalized factors, the response computed back from the values (f0d, Qd, f0n, Qn in Hz), the component values, and every pairing candidate with its scores. Numbers are written in the shortest form that reads back to the same double. Twelve digits were not enough for a zero pair just outside the axis tolerance (Q of 2.3e8), where the s term of the numerator is the small difference of two large terms and the product check failed by 1e-4 on the rounding of k2.

## Product check

The sections are rebuilt from the values in the record, their polynomials are carried back to the normalized s, and their product is held to the target coefficient by coefficient after both are scaled to a unit constant term, within 1e-6 relative. H(0) of the product is held to the target's within the same bound, because the scaling alone would hide a wrong gain (the first target sized with K = 1 fails by 0.024). With `-dc unity` the target is the scaled one, from the factor in the record. A section record is held to its own pole and zero factors instead. Where zero pairs were moved onto the axis, the target numerator is the corrected one of the split, and a coefficient of the target that is zero or within rounding of zero (16 epsilon of the largest) is compared against the largest coefficient. That comparison can't see k2 of a section with zeros on the axis, so every such pair must also come back on the axis within the 1e-9. In section A of the elliptic target a k2 off by 1e-5 passed the coefficients and is caught there. The largest mismatch of the committed records is 3.0e-15 (the denominator of the whole filter), against 2.4e-11 while records held twelve digits. tests/size.test plants an error of 1e-5 in each of the 24 values of the two committed records and each of the 17 values of the elliptic target, one at a time, and every one fails the check, while an error of 1e-8 in the committed records passes.

## gm/ID tables

`make tables` sweeps nfet_g5v0d10v5 and pfet_g5v0d10v5 in one ngspice process for each of tt, ss and ff, with the kit's combined models (`.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice CORNER`), and writes tests/cases/tables/sky130A_CORNER.tbl. Inside each process the finger width and the length are stepped by alterparam and reset, which pick the model bin afresh without loading the model file again, and the temperature by `option temp`. Each table covers VGS and VDS from 0 to 5.5 V in 0.1 V and 0.25 V steps, L of 0.5, 1, 2, 4 and 8 um and temperatures of -40, 27 and 125 C, for single fingers (nf = 1) with the source tied to the body. The pfet is stored as VSG, VSD and the magnitude of ID. The header of each table gives its grid, widths, bins, units, the model line, the ngspice version and the command that wrote it. The committed tables were made by ngspice 45 in HSPICE compatibility mode, from a .spiceinit holding `set ngbehavior=hsa` in each run folder, with one thread (`set num_threads=1` in the deck and OMP_NUM_THREADS=1). `make` writes the same tables into build/tables, and sign-off holds them byte for byte to the committed copies.

The kit bins both devices in W, and inside a bin the values per um of width move a lot. The nfet's gds per um at L = 2 um, for example, falls to a third from 3 to 5 um. Each device is therefore swept at two reference widths in every bin that holds a drawn finger. ngspice bins on the finger width W/nf, and ngspice 45 puts a finger that lies on a shared edge (or within 1 nm of it) into the lower bin. So a bin holds its upper edge, and its references are that edge and the narrowest finger on the 5 nm grid above its lower edge. The 0.75 to 1 um bin is there for the 1 um fingers.

| Device | Bins (um) | Reference widths (um) |
|---|---|---|
| nfet_g5v0d10v5 | 0.75 to 1, 1 to 3, 3 to 5, 5 to 7, 7 to 15 | 0.755 and 1, 1.005 and 3, 3.005 and 5, 5.005 and 7, 7.005 and 15 |
| pfet_g5v0d10v5 | 0.75 to 1, 1 to 3, 3 to 7, 7 to 15 | 0.755 and 1, 1.005 and 3, 3.005 and 7, 7.005 and 15 |

The two devices share the width parameter of the deck, so the ten nfet widths are swept and the pfet keeps its own eight. The deck prints `showmod` of both devices at every width and length. tools/tables.tcl writes no table when a pair of references falls in two bins, two pairs share a bin, a width's bin changes with L or the references do not span 1 to 15 um, and the reader refuses bins that overlap or leave a gap and references outside their bin. Each table is 26.1 MB (26078585 bytes for tt, 26080739 for ss and 26077242 for ff, 78236566 bytes in all). ngspice takes 12 to 18 s for the three corners, and `make tables` 65 to 90 s in all, most of it spent writing the tables and reading them back.

`elk::tables::lookup TABLE DEVICE L VGS VDS TEMP W ?NF?` returns ID, gm, gds and the intrinsic capacitances (cgg, cgs, cgd, cdd) of NF fingers (1 when left out) of width W in um, at a swept length. W has no default. The finger is looked up in the bin whose references bracket it, or else in the bin whose edges hold it. The values per um of the two references are blended linearly in 1/W, close to how the model moves inside a bin, and multiplied by W and NF. A width outside 0.755 to 15 um is refused. In VGS, VDS and temperature the lookup blends neighbouring grid points in the logarithm where both have one sign, because a linear blend misses the exponential weak-inversion current by tens of percent, and it places temperature by 1/T. L is not interpolated, since a blend in ln(L) between 0.5 and 1 um missed gds by 60 %. Any point outside the grid is refused, and so is a missing, truncated or garbled table.

tests/tables.test holds looked-up points against direct ngspice operating-point runs of the same devices. Those runs use the model line of the table, the same .spiceinit and one thread, and print with `set numdgt=10`. On the grid they agree within 0.03 %, at reference widths and at 1 um fingers alike. Between grid points in VGS, VDS and temperature at once (nfet at L = 2 um, VGS 1.45 V, VDS 2.6 V, 75 C) ID is 0.6 % and gm 1.3 % low. The figures below come from tests/tables.test run on the working tree of the change that brought in the per-bin widths, tt corner, and the test writes them to build/tests/tables_op/figures.txt.

| Device | L (um) | Fingers | VGS (V) | VDS (V) | T (C) | ID | gm | gds | cgg |
|---|---|---|---|---|---|---|---|---|---|
| nfet | 2 | 1 x 4 | 1.5 | 2.5 | 27 | -0.37 % | -0.35 % | -2.2 % | +0.01 % |
| pfet | 1 | 1 x 4 | 1.8 | 3 | 125 | -0.04 % | -0.03 % | +0.08 % | -0.01 % |
| nfet | 2 | 1 x 4.345 | 1.35 | 2.15 | 60 | -0.95 % | -1.6 % | -2.5 % | -0.04 % |
| nfet | 4 | 5 x 1.6 | 1.25 | 1.85 | 0 | -1.1 % | -1.3 % | -0.80 % | -0.04 % |
| nfet | 8 | 2 x 10.44 | 1.65 | 3.1 | 100 | -0.60 % | -1.2 % | +0.10 % | -0.02 % |
| pfet | 2 | 1 x 4 | 1.55 | 2.35 | 60 | -0.00 % | -0.68 % | +0.71 % | -0.12 % |
| pfet | 4 | 4 x 6.52 | 1.75 | 1.85 | 0 | -0.04 % | -0.46 % | +1.2 % | -0.08 % |
| pfet | 8 | 2 x 8.285 | 1.45 | 3.1 | 100 | -0.44 % | -0.66 % | -0.69 % | -0.15 % |

The first two rows are on the grid and show the width blend alone, which the test bounds by 4 % in ID and gm, 8 % in gds and 1 % in cgg. The 1 um fingers of both devices on the grid stay within the 0.5 % bound of grid points, which confirms that the tables pick the bin ngspice picks. The other rows add the grid blend, and the test bounds them by 12 % in ID and gm and 23 % in gds. The pfet's 1 to 3 um bin is described worst, with ID up to 8 % and gds up to 13 % off near threshold at 2 um, and no pfet finger is drawn there today. Off the grid the lookup is worst near threshold and in triode, where gds can be off by more than half, so the tables serve first sizing and not sign-off.

## Timing

`tclsh tools/time_sizer.tcl` reads the first target, sizes both records and runs both product checks in 23.2 ms a run, and the elliptic test target in 32.6 ms (means of 20 runs, on the commit that brought in the zeros on the imaginary axis). The commit before it took 23.0 ms in the same session, so the 11.2 ms printed when this note was first written came from a less loaded machine, not from a faster sizer.

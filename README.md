# elkbiquadsizer

elkbiquadsizer sizes, draws and signs off gm-C filter sections on the SKY130 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1). The sections are the three-transconductor biquad built from double-output transconductors. The tool is plain Tcl and drives ngspice, xschem and Magic through their own scripting.

The sizer reads a rational target H(s) from targets/, factors it with its own root finder, splits it into Fig. 2 sections and a lossy integrator, and writes the ideal component values of each section into a sizing record under sized/. The first target is the fifth-order inverse Gaussian of the paper's Section 4, and the first-release section is its higher-Q pole pair placed at f0d = 1.00 MHz. How the sizer works is in doc/sizer.md.

The first cells are the double-output transconductor `ota_do`, with a multi-tanh doublet as its input stage, and the bias cell `bias_tune`, which takes the tuning current Itune and makes the tail and cascode biases of every OTA from it. Their sizes live in sized/ota_do.tcl and sized/bias_tune.tcl, which the netlist writer, the bench writers and the Magic layout generator all read. How they were sized is described in the design notes ota_do, the double-output transconductor, and bias_tune, the bias cell of the section. The input stage, the current per side and the mirror sizes were chosen by the second input-stage study, which runs every candidate at the corners and, over mismatch, as the three OTAs of one section on one bias cell. None of its 32 candidates met every bar, and ota_do takes the closest. The study took 1121 ngspice runs and 2399 s with six at once:

    tclsh tools/input_stage_study.tcl -jobs 6     # writes build/input_stage/table.md

The saturation survey runs both cells from their schematics at the 12 row points, at 0.5x, 1x and 2x Itune and at input common modes of 1.25, 1.5 and 1.75 V, and lists every device short of saturation (doc/bias_survey.md, about 5 s):

    tclsh tools/bias_survey.tcl -jobs 4

## Commands

On a fresh machine, from the repository root:

    make            # sizing records, tables, netlist, bench, layout and LEF of every cell into build/
    make test       # unit tests, then the sign-off run of the section

The unit tests end with a line of the form `N passed, N failed`. `make sized` and `make tables` write the committed sizing records (sized/) and the gm/ID tables (tests/cases/tables/) again; sign-off holds the committed copies equal to the ones that `make` builds. The command line can also be used directly:

    bin/elkbiquadsizer split targets/inverse_gaussian5     # factors, pairings and their scores
    bin/elkbiquadsizer size targets/inverse_gaussian5 -section A -f0d 1e6 -name biquad_hq

The second command sizes the first-release section and prints its pairing candidates, its values and the product check, for example

    section  zeros  f0d (kHz)       Qd  f0n (kHz)        Qn  gm1 (uS)  gm2 (uS)  gm3 (uS)        k1        k2  C1 (pF)  C2 (pF)
    A        Z1          1000 0.917043    485.822  0.613645        50        50      12.5  0.944091  -2.89785  8.67762  7.29759

With `-o FILE` it also writes the sizing record, once the product check has passed. A target whose H(0) is not 1 and that has no real pole for the lossy integrator is refused, since every Fig. 2 section has a DC gain of 1; `-dc unity` on `split` or `size` scales its numerator to H(0) = 1 and keeps the factor in the record. The views of a cell come from its size record:

    bin/elkbiquadsizer netlist ota_do          # the schematic as SPICE
    bin/elkbiquadsizer bench ota_do ac         # the AC testbench of the OTA, with the bias cell
    bin/elkbiquadsizer bench ota_do lin        # its linear-range testbench
    bin/elkbiquadsizer netlist bias_tune       # the bias cell
    bin/elkbiquadsizer bench bias_tune dc      # its supply current and the OTA's current per side against Itune
    bin/elkbiquadsizer bench bias_tune start   # start-up from a supply ramp with Itune applied

## Tools

The project needs ngspice, Magic, netgen, tclsh 8.6 with tcllib and the SKY130 PDK. The PDK is found through $PDK_ROOT alone, which must name the folder that holds sky130A, and there is no default. When PDK_ROOT is unset, every recipe that simulates or draws (the gm/ID tables, the layouts and `make test`) stops with a message, so plain `make` stops as well on a fresh clone. `make records`, `make netlists` and `make benches` need no PDK. Every simulation of the kit's devices uses its combined models (sky130A/libs.tech/combined under $PDK_ROOT). The project also needs `signoff`, the sign-off command of this machine, which `make test` runs as `signoff run signoff/biquad_hq.toml`. Only a run whose last line is SIGNOFF PASS is signed off. Until the whole section is built the run ends SIGNOFF OPEN, and every item that is not met yet is listed in signoff/pending.

.ci/run installs the Debian packages, builds everything and runs `make test` on a clean clone.

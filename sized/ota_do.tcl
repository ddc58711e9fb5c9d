# Sizes of the double-output OTA ota_do (W and L in um, currents in A)
# Candidate d150_i12u0_w6_l2_t2u5 of the second input-stage study, as
# tools/input_stage_study.tcl wrote it. ibias is the current per side, which
# the bias cell sets from Itune.
kit sky130A
cell ota_do
stage doublet
ibias 12e-6
replica_ratio 1.0592
replica_trim 0.9998
groups {
    input        {model nfet_g5v0d10v5 l 2.0 w 1.6 nf 5}
    input_narrow {model nfet_g5v0d10v5 l 8.0 w 1.5 nf 2}
    tail         {model nfet_g5v0d10v5 l 4.0 w 10.44 nf 6}
    mirror_p     {model pfet_g5v0d10v5 l 2.0 w 6.0 nf 1}
    cascode_p    {model pfet_g5v0d10v5 l 4.0 w 7.825 nf 4}
    mirror_n     {model nfet_g5v0d10v5 l 2.0 w 6.0 nf 1}
    cascode_n    {model nfet_g5v0d10v5 l 4.0 w 5.215 nf 4}
}

# The triplet ota_do of the first input-stage study, as committed before the second study, kept for the tests
# Sizes of the double-output OTA ota_do (W and L in um, currents in A)
# Candidate triplet_i12u0_w5 of the input-stage study, as tools/input_stage_study.tcl wrote it,
# with replica_trim set from the OTA bench on the schematic, with its own bias
# branches moved to the bias cell bias_tune, and with three times the tail fingers
# at the same current, for a lower saturation voltage at an input common mode of
# 1.25 V. ibias is the current per side, which the bias cell sets from Itune.
kit sky130A
cell ota_do
stage triplet
ibias 12e-6
replica_ratio 1.0592
replica_trim 0.9998
groups {
    input        {model nfet_g5v0d10v5 l 2.0 w 5.87 nf 5}
    input_narrow {model nfet_g5v0d10v5 l 8.0 w 3.26 nf 2}
    input_centre {model nfet_g5v0d10v5 l 8.0 w 2.61 nf 1}
    tail         {model nfet_g5v0d10v5 l 4.0 w 8.35 nf 6}
    tail_centre  {model nfet_g5v0d10v5 l 4.0 w 4.175 nf 6}
    mirror_p     {model pfet_g5v0d10v5 l 1.0 w 5.0 nf 1}
    cascode_p    {model pfet_g5v0d10v5 l 4.0 w 7.825 nf 4}
    mirror_n     {model nfet_g5v0d10v5 l 1.0 w 5.0 nf 1}
    cascode_n    {model nfet_g5v0d10v5 l 4.0 w 5.215 nf 4}
}

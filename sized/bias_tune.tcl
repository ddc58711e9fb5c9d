# Sizes of the bias cell bias_tune (W and L in um, currents in A)
# The bias cell of candidate d150_i12u0_w6_l2_t2u5 of the second input-stage
# study, as tools/input_stage_study.tcl wrote it. ibias is the nominal Itune.
# Each mirror_in device carries half of it at the current density of
# ota_do's tails. The cascode copies run at the density of ota_do's cascodes
# for a branch of Itune/2, and the triode tops at Itune/2 over W/L of 2.5
# times (PMOS) and 6 times (NMOS) less than the mirror that their cascode
# serves.
kit sky130A
cell bias_tune
ibias 5e-06
groups {
    mirror_in    {model nfet_g5v0d10v5 l 4.0 w 4.35 nf 3}
    bias_p       {model pfet_g5v0d10v5 l 4.0 w 5.215 nf 1}
    vcp_top      {model pfet_g5v0d10v5 l 4.0 w 1.0 nf 1}
    vcp_diode    {model pfet_g5v0d10v5 l 4.0 w 6.52 nf 1}
    vcn_top      {model nfet_g5v0d10v5 l 9.6 w 1.0 nf 1}
    vcn_diode    {model nfet_g5v0d10v5 l 4.0 w 4.345 nf 1}
}

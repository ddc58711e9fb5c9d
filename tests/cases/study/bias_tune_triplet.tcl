# The bias cell of the triplet ota_do, as committed before the second study, kept for the tests
# Sizes of the bias cell bias_tune (W and L in um, currents in A)
# ibias is the nominal Itune. Each mirror_in device carries half of it, at
# the current density of ota_do's tails, so the tails run at 1.92 Itune and
# the centre tail at 0.96 Itune. The cascode copies run at the density of
# ota_do's cascodes for a branch of Itune/2, and the triode tops at Itune/2
# over W/L of 3.5 times (PMOS) and 6 times (NMOS) less than the mirror that
# their cascode serves.
kit sky130A
cell bias_tune
ibias 5e-6
groups {
    mirror_in  {model nfet_g5v0d10v5 l 4.0 w 4.35 nf 3}
    bias_p     {model pfet_g5v0d10v5 l 4.0 w 5.215 nf 1}
    vcp_top    {model pfet_g5v0d10v5 l 3.36 w 1.0 nf 1}
    vcp_diode  {model pfet_g5v0d10v5 l 4.0 w 6.52 nf 1}
    vcn_top    {model nfet_g5v0d10v5 l 5.76 w 1.0 nf 1}
    vcn_diode  {model nfet_g5v0d10v5 l 4.0 w 4.345 nf 1}
}

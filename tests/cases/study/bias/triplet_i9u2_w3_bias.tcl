# Bias cell of triplet_i9u2_w3, worked by hand. Itune = 9.2/2.4 = 3.8333 uA
# and each branch carries 1.9167 uA.
#   mirror_in  tails 2 x 6.4 x 2 + 3.2 x 2 = 32 um at 18.4 uA, so 1.9167 uA
#              needs 3.3333 um, in the three fingers of the committed cell
#              1.1111 um each, 1.11 on the grid
#   bias_p     5.215 x 3.8333/5 = 3.998, 4.0 on the grid
#   vcp_diode  cascode_p 24 um at 9.2 uA, so 1.9167 uA needs 5.0 um
#   vcn_diode  cascode_n 16 um at 9.2 uA, so 3.3333 um, 3.335 on the grid
#   vcp_top    mirror W/L 3 at 9.2 uA, so 3/4.8/3.5 = 0.17857 at 1.9167 uA,
#              L = 5.6 um at W = 1 um
#   vcn_top    3/4.8/6 = 0.104167, L = 9.6 um
kit sky130A
cell bias_tune
ibias 3.83333e-06
groups {
    mirror_in    {model nfet_g5v0d10v5 l 4.0 w 1.11 nf 3}
    bias_p       {model pfet_g5v0d10v5 l 4.0 w 4.0 nf 1}
    vcp_top      {model pfet_g5v0d10v5 l 5.6 w 1.0 nf 1}
    vcp_diode    {model pfet_g5v0d10v5 l 4.0 w 5.0 nf 1}
    vcn_top      {model nfet_g5v0d10v5 l 9.6 w 1.0 nf 1}
    vcn_diode    {model nfet_g5v0d10v5 l 4.0 w 3.335 nf 1}
}

# Sizes of the double-output OTA ota_do (W and L in um, currents in A)
kit sky130A
cell ota_do
ibias 9.2e-6
replica_ratio 1.0592
replica_trim 1.0008
groups {
    input     {model nfet_g5v0d10v5 l 2.0  w 5.0  nf 4}
    bias_n    {model nfet_g5v0d10v5 l 4.0  w 8.0  nf 2}
    bias_c    {model nfet_g5v0d10v5 l 4.0  w 4.0  nf 1}
    bias_p    {model pfet_g5v0d10v5 l 4.0  w 4.0  nf 1}
    vcp_diode {model pfet_g5v0d10v5 l 8.0  w 1.0  nf 1}
    vcn_diode {model nfet_g5v0d10v5 l 10.0 w 1.0  nf 1}
    mirror_p  {model pfet_g5v0d10v5 l 1.0  w 4.0  nf 1}
    cascode_p {model pfet_g5v0d10v5 l 1.0  w 4.0  nf 1}
    mirror_n  {model nfet_g5v0d10v5 l 1.0  w 4.0  nf 1}
    cascode_n {model nfet_g5v0d10v5 l 1.0  w 4.0  nf 1}
}

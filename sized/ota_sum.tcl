# Sizes of OTA3 of the section, ota_sum (W and L in um, currents in A)
# The OTA3 of candidate d150_i12u0_w6_l2_t2u5 of the second input-stage study
# at the NMOS mirror length that the study kept, as
# tools/input_stage_study.tcl wrote it. ibias is the current per side, a
# quarter of ota_do's, and injected is the current of the negative replicas
# of OTA1 and OTA2 that its NMOS mirror carries on top. The section sizing
# takes its mirror from here; the cell is not drawn yet.
kit sky130A
cell ota_sum
stage doublet
ibias 3e-06
injected 1.68481e-05
groups {
    input        {model nfet_g5v0d10v5 l 2.0 w 0.5 nf 4}
    input_narrow {model nfet_g5v0d10v5 l 8.0 w 0.75 nf 1}
    tail         {model nfet_g5v0d10v5 l 4.0 w 2.61 nf 6}
    mirror_p     {model pfet_g5v0d10v5 l 2.0 w 1.5 nf 1}
    cascode_p    {model pfet_g5v0d10v5 l 4.0 w 7.825 nf 1}
    mirror_n     {model nfet_g5v0d10v5 l 4.0 w 9.925 nf 2}
    cascode_n    {model nfet_g5v0d10v5 l 4.0 w 8.625 nf 4}
}

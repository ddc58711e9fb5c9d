# Candidate triplet_i9u2_w3 of the input-stage study, as the tool writes it
kit sky130A
cell ota_do
stage triplet
ibias 9.2e-6
replica_ratio 1.0592
replica_trim 0.9998
groups {
    input        {model nfet_g5v0d10v5 l 2.0 w 4.5 nf 5}
    input_narrow {model nfet_g5v0d10v5 l 8.0 w 2.5 nf 2}
    input_centre {model nfet_g5v0d10v5 l 8.0 w 2.0 nf 1}
    tail         {model nfet_g5v0d10v5 l 4.0 w 6.4 nf 2}
    tail_centre  {model nfet_g5v0d10v5 l 4.0 w 3.2 nf 2}
    mirror_p     {model pfet_g5v0d10v5 l 1.0 w 3.0 nf 1}
    cascode_p    {model pfet_g5v0d10v5 l 4.0 w 6.0 nf 4}
    mirror_n     {model nfet_g5v0d10v5 l 1.0 w 3.0 nf 1}
    cascode_n    {model nfet_g5v0d10v5 l 4.0 w 4.0 nf 4}
}

# Input stages of the input-stage study at the reference current per side (W and L in um)
# Each stage lists its own groups; the shared groups come from sized/ota_do.tcl,
# and each candidate's bias cell from sized/bias_tune.tcl.

stages {
    plain {
        stage plain
        groups {
            input {model nfet_g5v0d10v5 l 2.0 w 5.0 nf 4}
            tail  {model nfet_g5v0d10v5 l 4.0 w 8.0 nf 2}
        }
    }
    doublet_n20 {
        stage doublet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 4.5 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 5.0 nf 2}
            tail         {model nfet_g5v0d10v5 l 4.0 w 8.0 nf 2}
        }
    }
    doublet_n12 {
        stage doublet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 4.5 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 3.0 nf 2}
            tail         {model nfet_g5v0d10v5 l 4.0 w 8.0 nf 2}
        }
    }
    triplet {
        stage triplet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 4.5 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 2.5 nf 2}
            input_centre {model nfet_g5v0d10v5 l 8.0 w 2.0 nf 1}
            tail         {model nfet_g5v0d10v5 l 4.0 w 6.4 nf 2}
            tail_centre  {model nfet_g5v0d10v5 l 4.0 w 3.2 nf 2}
        }
    }
    triplet_c3 {
        stage triplet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 4.5 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 2.5 nf 2}
            input_centre {model nfet_g5v0d10v5 l 8.0 w 2.0 nf 1}
            tail         {model nfet_g5v0d10v5 l 4.0 w 6.8 nf 2}
            tail_centre  {model nfet_g5v0d10v5 l 4.0 w 2.4 nf 2}
        }
    }
}

# current per side of the stages above (A)
reference 9.2e-6

# current per side (A) and finger width of both mirrors at L = 1 um
currents {9.2e-6 10.6e-6 12e-6}
mirror_widths {4.0 3.0 5.0}

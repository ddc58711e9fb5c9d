# Candidates of the input-stage study for its tests, a fixed list apart from the tool's own (W and L in um)
# Each stage lists its own groups; the shared groups come from sized/ota_do.tcl,
# and each candidate's bias cell from sized/bias_tune.tcl.

stages {
    d150 {
        stage doublet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 1.6 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 1.5 nf 2}
            tail         {model nfet_g5v0d10v5 l 4.0 w 10.44 nf 6}
        }
    }
    d160 {
        stage doublet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 1.6 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 1.6 nf 2}
            tail         {model nfet_g5v0d10v5 l 4.0 w 10.44 nf 6}
        }
    }
    d173 {
        stage doublet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 1.6 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 1.73 nf 2}
            tail         {model nfet_g5v0d10v5 l 4.0 w 10.44 nf 6}
        }
    }
    d185 {
        stage doublet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 1.6 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 1.85 nf 2}
            tail         {model nfet_g5v0d10v5 l 4.0 w 10.44 nf 6}
        }
    }
    d200 {
        stage doublet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 1.6 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 2.0 nf 2}
            tail         {model nfet_g5v0d10v5 l 4.0 w 10.44 nf 6}
        }
    }
    t326 {
        stage triplet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 5.87 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 3.26 nf 2}
            input_centre {model nfet_g5v0d10v5 l 8.0 w 2.61 nf 1}
            tail         {model nfet_g5v0d10v5 l 4.0 w 8.35 nf 6}
            tail_centre  {model nfet_g5v0d10v5 l 4.0 w 4.175 nf 6}
        }
    }
    t450 {
        stage triplet
        groups {
            input        {model nfet_g5v0d10v5 l 2.0 w 5.87 nf 5}
            input_narrow {model nfet_g5v0d10v5 l 8.0 w 4.5 nf 2}
            input_centre {model nfet_g5v0d10v5 l 8.0 w 2.61 nf 1}
            tail         {model nfet_g5v0d10v5 l 4.0 w 8.35 nf 6}
            tail_centre  {model nfet_g5v0d10v5 l 4.0 w 4.175 nf 6}
        }
    }
}

# current per side of the stages above (A)
reference 12e-6

# current per side (A)
currents {12e-6}

# finger width and L of both mirrors in one finger, and a third number where
# the NMOS mirror's finger width differs
mirrors {{7.5 1.5} {6.0 2.0} {8.0 2.0} {10.0 2.0} {5.0 1.0}}

# factors of the bias cell's PMOS and NMOS triode tops under the W/L of the
# mirror their cascode serves, per unit current
tops {{3.5 6.0} {2.0 6.0}}

# L of OTA3's NMOS mirror, each run in every candidate's mismatch decks
ota3_mirror_lengths {1 2 3 4}

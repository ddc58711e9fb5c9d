# Ideal values of biquad_hq, written by bin/elkbiquadsizer size targets/inverse_gaussian5 -section A -f0d 1e6 -name biquad_hq (make sized)
name biquad_hq
kind section
target targets/inverse_gaussian5
scale 563461.9497992137
gm 5e-5
f0d 1000000.0
pairing {
    chosen A:Z1
    candidates {
        A:Z1 {
            dc 11.234418890370451
            shift -0.5688788673289369
            replica 2.808604722592613
            score 0.968929973957237
        }
        A:Z2 {
            dc 25.865500600483756
            shift -5.674592085239993
            replica 6.466375150120939
            score 3.0
        }
    }
}
sections {
    A {
        zeros Z1
        targets {
            pole {
                w0 1.774742731707694
                q 0.9170425577469495
            }
            zeros {
                w0 0.862208769378136
                q 0.6136447676291302
            }
        }
        response {
            f0d 1000000.0000000001
            qd 0.9170425577469495
            f0n 485821.83432778495
            qn 0.6136447676291302
        }
        values {
            gm1 5e-5
            gm2 5e-5
            c1 8.677620343101505e-12
            c2 7.297592804553094e-12
            gm3 1.25e-5
            k1 0.9440914188384549
            k2 -2.8978543633637757
        }
    }
}

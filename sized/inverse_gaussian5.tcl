# Ideal values of inverse_gaussian5, written by bin/elkbiquadsizer size targets/inverse_gaussian5 (make sized)
name inverse_gaussian5
kind filter
target targets/inverse_gaussian5
scale 1000000.0
gm 5e-5
gain 1.0247407407407407
pairing {
    chosen {A:Z2 B:Z1}
    candidates {
        {A:Z1 B:Z2} {
            dc 49.43982088151518
            shift -8.806561807920254
            replica 12.359955220378797
            score 3.0
        }
        {A:Z2 B:Z1} {
            dc 42.95278464108965
            shift -5.674592085239993
            replica 10.738196160272413
            score 2.3819380259332603
        }
    }
}
sections {
    A {
        zeros Z2
        targets {
            pole {
                w0 1.774742731707694
                q 0.9170425577469495
            }
            zeros {
                w0 0.862208769378136
                q -0.6136447676291302
            }
        }
        response {
            f0d 1774742.731707694
            qd 0.9170425577469495
            f0n 862208.7693781359
            qn -0.6136447676291301
        }
        values {
            gm1 5e-5
            gm2 5e-5
            c1 4.889508878141296e-12
            c2 4.111915870494199e-12
            gm3 1.25e-5
            k1 0.9440914188384553
            k2 -0.4599883465090594
        }
    }
    B {
        zeros Z1
        targets {
            pole {
                w0 1.5727110696065192
                q 0.5630205576309931
            }
            zeros {
                w0 0.862208769378136
                q 0.6136447676291302
            }
        }
        response {
            f0d 1572711.069606519
            qd 0.5630205576309931
            f0n 862208.7693781359
            qn 0.6136447676291302
        }
        values {
            gm1 5e-5
            gm2 5e-5
            c1 8.987045486192769e-12
            c2 2.8488228556738984e-12
            gm3 1.25e-5
            k1 1.202228379156425
            k2 -0.7667995493062868
        }
    }
}
integrator {
    wp 1.5238774450306445
    fp 1523877.4450306448
    gain 1.0247407407407407
    gm_a 5.1237037037037036e-5
    gm_b 5e-5
    c 5.2220388066933686e-12
}

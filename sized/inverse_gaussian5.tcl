# Ideal values of inverse_gaussian5, written by bin/elkbiquadsizer size targets/inverse_gaussian5 (make sized)
name inverse_gaussian5
kind filter
target targets/inverse_gaussian5
scale 1000000
gm 5e-05
gain 1.02474074074
pairing {
    chosen {A:Z2 B:Z1}
    candidates {
        {A:Z1 B:Z2} {
            dc 49.4398208815
            shift -8.80656180792
            replica 12.3599552204
            score 3
        }
        {A:Z2 B:Z1} {
            dc 42.9527846411
            shift -5.67459208524
            replica 10.7381961603
            score 2.38193802593
        }
    }
}
sections {
    A {
        zeros Z2
        targets {
            pole {
                w0 1.77474273171
                q 0.917042557747
            }
            zeros {
                w0 0.862208769378
                q -0.613644767629
            }
        }
        response {
            f0d 1774742.73171
            qd 0.917042557747
            f0n 862208.769378
            qn -0.613644767629
        }
        values {
            gm1 5e-05
            gm2 5e-05
            c1 4.88950887814e-12
            c2 4.11191587049e-12
            gm3 1.25e-05
            k1 0.944091418838
            k2 -0.459988346509
        }
    }
    B {
        zeros Z1
        targets {
            pole {
                w0 1.57271106961
                q 0.563020557631
            }
            zeros {
                w0 0.862208769378
                q 0.613644767629
            }
        }
        response {
            f0d 1572711.06961
            qd 0.563020557631
            f0n 862208.769378
            qn 0.613644767629
        }
        values {
            gm1 5e-05
            gm2 5e-05
            c1 8.98704548619e-12
            c2 2.84882285567e-12
            gm3 1.25e-05
            k1 1.20222837916
            k2 -0.766799549306
        }
    }
}
integrator {
    wp 1.52387744503
    fp 1523877.44503
    gain 1.02474074074
    gm_a 5.1237037037e-05
    gm_b 5e-05
    c 5.22203880669e-12
}

# Ideal values of biquad_hq, written by bin/elkbiquadsizer size targets/inverse_gaussian5 -section A -f0d 1e6 -name biquad_hq (make sized)
name biquad_hq
kind section
target targets/inverse_gaussian5
scale 563461.949799
gm 5e-05
f0d 1000000
pairing {
    chosen A:Z1
    candidates {
        A:Z1 {
            dc 11.2344188904
            shift -0.568878867329
            replica 2.80860472259
            score 0.968929973957
        }
        A:Z2 {
            dc 25.8655006005
            shift -5.67459208524
            replica 6.46637515012
            score 3
        }
    }
}
sections {
    A {
        zeros Z1
        targets {
            pole {
                w0 1.77474273171
                q 0.917042557747
            }
            zeros {
                w0 0.862208769378
                q 0.613644767629
            }
        }
        response {
            f0d 1000000
            qd 0.917042557747
            f0n 485821.834328
            qn 0.613644767629
        }
        values {
            gm1 5e-05
            gm2 5e-05
            c1 8.6776203431e-12
            c2 7.29759280455e-12
            gm3 1.25e-05
            k1 0.944091418838
            k2 -2.89785436336
        }
    }
}

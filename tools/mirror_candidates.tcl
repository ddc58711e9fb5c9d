# Mirror study candidates: current per side (A) and width of the four mirror and cascode groups (um)
i2u3_w4 {current 2.3e-6 mirror_w 4.0}
i4u6_w4 {current 4.6e-6 mirror_w 4.0}
i9u2_w4 {current 9.2e-6 mirror_w 4.0}
i9u2_w2 {current 9.2e-6 mirror_w 2.0}

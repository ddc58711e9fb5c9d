# Figures of an input-stage candidate that meets every bar with some margin
peak_ratio     {tt_3.3V_27C 1.82 ff_5.5V_-40C 1.69 ss_3.0V_125C 2.20 ff_3.0V_-40C 1.67}
compression_db {tt_3.3V_27C -1.9 ff_5.5V_-40C -3.4 ss_3.0V_125C -0.6 ff_3.0V_-40C -3.3}
trim           {tt_3.0V_-40C 0.86 tt_3.0V_125C 1.25 ss_3.0V_125C 1.41 ff_5.5V_-40C 0.82}
lag            {tt_3.0V_-40C 0.20 tt_3.0V_125C 0.43 ss_3.0V_125C 0.45 ff_5.5V_-40C 0.10}
gain           {{tt_3.0V_-40C at 0.5x} 4100 {tt_3.0V_-40C at 1x} 5200 {ff_5.5V_-40C at 0.5x} 3900 {ff_5.5V_-40C at 1x} 4400}
gain_high      {{tt_3.0V_-40C at 2x} 2500 {ss_3.0V_125C at 2x} 1500}
sigma          {tt_3.3V_27C 0.021}
qd             {tt_3.3V_27C 0.030}
supply         {tt_3.3V_27C 294e-6}

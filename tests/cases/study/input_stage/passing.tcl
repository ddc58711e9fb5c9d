# Figures of an input-stage candidate that meets every bar with some margin
peak_ratio     {tt_3.3V_27C 1.82 ff_5.5V_-40C 1.69 ss_3.0V_125C 2.20 ff_3.0V_-40C 1.67
                {tt_3.3V_27C at +sigma} 1.61 {tt_3.3V_27C at -sigma} 1.63 {ff_3.0V_-40C at +sigma} 1.48
                {ff_3.0V_-40C at -sigma} 1.50}
fundamental_db {tt_3.3V_27C -0.25 ff_5.5V_-40C 0.41 ss_3.0V_125C -0.62 ff_3.0V_-40C 0.38
                {tt_3.3V_27C at +sigma} -0.31 {tt_3.3V_27C at -sigma} -0.29 {ff_3.0V_-40C at +sigma} 0.52
                {ff_3.0V_-40C at -sigma} 0.49}
flatness_pct   {tt_3.3V_27C 3.7 ff_5.5V_-40C 6.1 ss_3.0V_125C 2.8 ff_3.0V_-40C 5.9}
trim           {tt_3.0V_-40C 0.86 tt_3.0V_125C 1.25 ss_3.0V_125C 1.41 ff_5.5V_-40C 0.82}
lag            {tt_3.0V_-40C 0.20 tt_3.0V_125C 0.43 ss_3.0V_125C 0.45 ff_5.5V_-40C 0.10}
gain           {{tt_3.0V_-40C at 0.5x} 4100 {tt_3.0V_-40C at 1x} 5200 {ff_5.5V_-40C at 0.5x} 3900 {ff_5.5V_-40C at 1x} 4400}
gain_high      {{tt_3.0V_-40C at 2x} 2500 {ss_3.0V_125C at 2x} 1500}
sigma          {tt_3.3V_27C 0.021}
qd             {tt_3.3V_27C 0.030}
offset         {tt_3.3V_27C 0.038}
supply         {tt_3.3V_27C 294e-6}

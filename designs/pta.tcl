# PTA reference design
gm_min          0.2e-6
gm_max          46e-6
fine_step       1.01
coarse_settings 11
avdd            3.3
dvdd            1.8
corners         {tt ss ff}
unit_finger     {w 1.0 l 2.0}

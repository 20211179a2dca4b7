# PTA reference design
gm_min             0.35e-6
gm_max             80e-6
fine_step          1.01
coarse_settings    11
avdd               3.3
dvdd               1.8
corners            {tt ss ff}
input_current      8.8e-6
input_offset_sigma 1.0e-3
load_cap           10e-12

# DFFR_X1 at tt with a garbled E_model
energy 26.87 e_model 2l.85 e_model_ratio 0.8132 held {} e_clock_fj 23.12 e_toggle_fj 60.69 nodes {clkn {a 1.0 c_ff 6.666 share 0.439}}

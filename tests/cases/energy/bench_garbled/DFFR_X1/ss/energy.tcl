# DFFR_X1 at ss with a net that has no share
energy 21.85 e_model 17.67 e_model_ratio 0.8088 held {} e_clock_fj 18.64 e_toggle_fj 50.71 nodes {clkn {a 1.0 c_ff 6.639 share 0.438} clkp {a 1.0 c_ff 5.02}}

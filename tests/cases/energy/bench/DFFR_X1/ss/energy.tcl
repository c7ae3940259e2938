# DFFR_X1 at ss as ::ebbs::energy::measure returns it, for the datasheet tests
energy 21.85 e_model 17.67 e_model_ratio 0.8088 held {} e_clock_fj 18.64 e_toggle_fj 50.71 clk_cap_ff 2.275 cq_rise_ps 376.4 cq_fall_ps 394.1 sides {{{} 21.85}} nodes {clkn {a 1.0 c_ff 6.639 share 0.438} clkp {a 1.0 c_ff 5.02 share 0.331} CLK {a 1.0 c_ff 1.73 share 0.114}}

# SDFFR_X1 at ss as ::ebbs::energy::measure returns it, for the datasheet tests
energy 22.42 e_model 19.29 e_model_ratio 0.8604 held {SCE 0 SCD 0} e_clock_fj 19.39 e_toggle_fj 49.67 clk_cap_ff 2.272 cq_rise_ps 377.3 cq_fall_ps 391.1 sides {{{SCE 0 SCD 0} 22.42} {{SCE 0 SCD 1} 22.14}} nodes {clkn {a 1.0 c_ff 7.012 share 0.424}}

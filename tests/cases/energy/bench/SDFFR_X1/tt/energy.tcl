# SDFFR_X1 at tt as ::ebbs::energy::measure returns it, for the datasheet tests
energy 28.17 e_model 23.74 e_model_ratio 0.8427 held {SCE 0 SCD 1} e_clock_fj 23.99 e_toggle_fj 65.79 clk_cap_ff 2.344 cq_rise_ps 233.0 cq_fall_ps 242.8 sides {{{SCE 0 SCD 0} 27.50} {{SCE 0 SCD 1} 28.17}} nodes {clkn {a 1.0 c_ff 7.014 share 0.425} SCD {a 0.0 c_ff 1.2 share 0.0}}

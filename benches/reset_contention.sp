* Reset contention of DFFR_X1

* INPUT SEQUENCES
* Reset until 1 ns, clock edge at 2 ns, D to its final level at 3 ns, CLK to
* its final level at 4 ns. D moves only while CLK is high, so the slave keeps
* what was clocked in. The RESET_B low copies are cleared again at 5 ns, after
* a 1 has been clocked in.
vhigh high 0 {vdd}
vrb_leak rb_leak 0 PWL(0 0 1n 0 1.05n {vdd})
vrb_reset rb_reset 0 PWL(0 0 1n 0 1.05n {vdd} 5n {vdd} 5.05n 0)
vclk_low clk_low 0 PWL(0 0 2n 0 2.05n {vdd} 4n {vdd} 4.05n 0)
vclk_high clk_high 0 PWL(0 0 2n 0 2.05n {vdd})
vd_rise d_rise 0 PWL(0 0 3n 0 3.05n {vdd})
vd_fall d_fall 0 PWL(0 {vdd} 3n {vdd} 3.05n 0)

* RESET_B LOW
xreset_clk0_d0 clk_low d_fall rb_reset q_reset_clk0_d0 vdd_reset_clk0_d0 0 DFFR_X1
xreset_clk0_d1 clk_low high rb_reset q_reset_clk0_d1 vdd_reset_clk0_d1 0 DFFR_X1
xreset_clk1_d0 clk_high d_fall rb_reset q_reset_clk1_d0 vdd_reset_clk1_d0 0 DFFR_X1
xreset_clk1_d1 clk_high high rb_reset q_reset_clk1_d1 vdd_reset_clk1_d1 0 DFFR_X1
vreset_clk0_d0 vdd_reset_clk0_d0 0 {vdd}
vreset_clk0_d1 vdd_reset_clk0_d1 0 {vdd}
vreset_clk1_d0 vdd_reset_clk1_d0 0 {vdd}
vreset_clk1_d1 vdd_reset_clk1_d1 0 {vdd}

* RESET_B HIGH, THE LEAKAGE REFERENCE
xleak_clk0_d0_q0 clk_low 0 rb_leak q_leak_clk0_d0_q0 vdd_leak_clk0_d0_q0 0 DFFR_X1
xleak_clk0_d1_q0 clk_low d_rise rb_leak q_leak_clk0_d1_q0 vdd_leak_clk0_d1_q0 0 DFFR_X1
xleak_clk1_d0_q0 clk_high 0 rb_leak q_leak_clk1_d0_q0 vdd_leak_clk1_d0_q0 0 DFFR_X1
xleak_clk1_d1_q0 clk_high d_rise rb_leak q_leak_clk1_d1_q0 vdd_leak_clk1_d1_q0 0 DFFR_X1
xleak_clk0_d0_q1 clk_low d_fall rb_leak q_leak_clk0_d0_q1 vdd_leak_clk0_d0_q1 0 DFFR_X1
xleak_clk0_d1_q1 clk_low high rb_leak q_leak_clk0_d1_q1 vdd_leak_clk0_d1_q1 0 DFFR_X1
xleak_clk1_d0_q1 clk_high d_fall rb_leak q_leak_clk1_d0_q1 vdd_leak_clk1_d0_q1 0 DFFR_X1
xleak_clk1_d1_q1 clk_high high rb_leak q_leak_clk1_d1_q1 vdd_leak_clk1_d1_q1 0 DFFR_X1
vleak_clk0_d0_q0 vdd_leak_clk0_d0_q0 0 {vdd}
vleak_clk0_d1_q0 vdd_leak_clk0_d1_q0 0 {vdd}
vleak_clk1_d0_q0 vdd_leak_clk1_d0_q0 0 {vdd}
vleak_clk1_d1_q0 vdd_leak_clk1_d1_q0 0 {vdd}
vleak_clk0_d0_q1 vdd_leak_clk0_d0_q1 0 {vdd}
vleak_clk0_d1_q1 vdd_leak_clk0_d1_q1 0 {vdd}
vleak_clk1_d0_q1 vdd_leak_clk1_d0_q1 0 {vdd}
vleak_clk1_d1_q1 vdd_leak_clk1_d1_q1 0 {vdd}

* Q BANDS
* Over the late window each band sweeps from a tenth of the supply inside its
* rail to a tenth outside it. A Q within a tenth of its rail is met once and a
* Q farther off is never met, so its measure fails and takes the Q figures
* with it.
vtop top 0 PWL(0 {0.9*vdd} 100u {0.9*vdd} 200u {1.1*vdd})
vbottom bottom 0 PWL(0 {0.1*vdd} 100u {0.1*vdd} 200u {-0.1*vdd})

* The stack nodes between two off devices settle over tens of microseconds,
* so the run is long and its step may grow to 10 us. Gear integration is used
* because the trapezoidal rule rings on those nodes at such steps, which moves
* the late averages by many times the leakage.
.options method=gear

.control
tran 1n 200u 0 10u

* SUPPLY CURRENT, LATE WINDOW
meas tran i_reset_clk0_d0 avg i(vreset_clk0_d0) from=100u to=200u
meas tran i_reset_clk0_d1 avg i(vreset_clk0_d1) from=100u to=200u
meas tran i_reset_clk1_d0 avg i(vreset_clk1_d0) from=100u to=200u
meas tran i_reset_clk1_d1 avg i(vreset_clk1_d1) from=100u to=200u
meas tran i_leak_clk0_d0_q0 avg i(vleak_clk0_d0_q0) from=100u to=200u
meas tran i_leak_clk0_d1_q0 avg i(vleak_clk0_d1_q0) from=100u to=200u
meas tran i_leak_clk1_d0_q0 avg i(vleak_clk1_d0_q0) from=100u to=200u
meas tran i_leak_clk1_d1_q0 avg i(vleak_clk1_d1_q0) from=100u to=200u
meas tran i_leak_clk0_d0_q1 avg i(vleak_clk0_d0_q1) from=100u to=200u
meas tran i_leak_clk0_d1_q1 avg i(vleak_clk0_d1_q1) from=100u to=200u
meas tran i_leak_clk1_d0_q1 avg i(vleak_clk1_d0_q1) from=100u to=200u
meas tran i_leak_clk1_d1_q1 avg i(vleak_clk1_d1_q1) from=100u to=200u

* HELD Q
meas tran level_reset_clk0_d0 find v(q_reset_clk0_d0) when v(q_reset_clk0_d0)=v(bottom) from=100u
meas tran level_reset_clk0_d1 find v(q_reset_clk0_d1) when v(q_reset_clk0_d1)=v(bottom) from=100u
meas tran level_reset_clk1_d0 find v(q_reset_clk1_d0) when v(q_reset_clk1_d0)=v(bottom) from=100u
meas tran level_reset_clk1_d1 find v(q_reset_clk1_d1) when v(q_reset_clk1_d1)=v(bottom) from=100u
meas tran level_leak_clk0_d0_q0 find v(q_leak_clk0_d0_q0) when v(q_leak_clk0_d0_q0)=v(bottom) from=100u
meas tran level_leak_clk0_d1_q0 find v(q_leak_clk0_d1_q0) when v(q_leak_clk0_d1_q0)=v(bottom) from=100u
meas tran level_leak_clk1_d0_q0 find v(q_leak_clk1_d0_q0) when v(q_leak_clk1_d0_q0)=v(bottom) from=100u
meas tran level_leak_clk1_d1_q0 find v(q_leak_clk1_d1_q0) when v(q_leak_clk1_d1_q0)=v(bottom) from=100u
meas tran level_leak_clk0_d0_q1 find v(q_leak_clk0_d0_q1) when v(q_leak_clk0_d0_q1)=v(top) from=100u
meas tran level_leak_clk0_d1_q1 find v(q_leak_clk0_d1_q1) when v(q_leak_clk0_d1_q1)=v(top) from=100u
meas tran level_leak_clk1_d0_q1 find v(q_leak_clk1_d0_q1) when v(q_leak_clk1_d0_q1)=v(top) from=100u
meas tran level_leak_clk1_d1_q1 find v(q_leak_clk1_d1_q1) when v(q_leak_clk1_d1_q1)=v(top) from=100u

* FIGURES
let reset_current_na = -1e9 * min(min(i_reset_clk0_d0, i_reset_clk0_d1), min(i_reset_clk1_d0, i_reset_clk1_d1))
let leakage_na = -1e9 * min(min(min(i_leak_clk0_d0_q0, i_leak_clk0_d1_q0), min(i_leak_clk1_d0_q0, i_leak_clk1_d1_q0)), min(min(i_leak_clk0_d0_q1, i_leak_clk0_d1_q1), min(i_leak_clk1_d0_q1, i_leak_clk1_d1_q1)))
let ratio = reset_current_na / leakage_na
let q_low_max = max(max(max(level_reset_clk0_d0, level_reset_clk0_d1), max(level_reset_clk1_d0, level_reset_clk1_d1)), max(max(level_leak_clk0_d0_q0, level_leak_clk0_d1_q0), max(level_leak_clk1_d0_q0, level_leak_clk1_d1_q0)))
let q_high_min = min(min(level_leak_clk0_d0_q1, level_leak_clk0_d1_q1), min(level_leak_clk1_d0_q1, level_leak_clk1_d1_q1))
echo "reset_current_na = $&reset_current_na"
echo "leakage_na = $&leakage_na"
echo "ratio = $&ratio"
echo "q_low_max = $&q_low_max"
echo "q_high_min = $&q_high_min"
.endc
.end

# A characterisation result with 2 by 2 tables whose values can be read off
# in the tests: delays near 0.01 ns for INV_X1 and 0.1 ns for DFFR_X1.

set result {
    library {name ebbs_small_1p20V_25C process tt voltage 1.20 temperature 25}
    cells {
        INV_X1 {
            area 6.6528
            footprint inv
            kind logic
            pins {
                A {direction input capacitance 0.0021 rise_capacitance 0.0022 fall_capacitance 0.002 max_transition 1.5}
                Y {direction output function "!A" max_capacitance 0.3}
            }
            ff {}
            leakage {
                {when "A" value 1.5}
                {when "!A" value 2.5}
            }
            cell_leakage 2
            timing {
                {pin Y related A type combinational sense negative_unate
                 slews {0.02 0.2} loads {0.001 0.004}
                 cell_rise {{0.011 0.021} {0.031 0.041}}
                 rise_transition {{0.012 0.022} {0.032 0.042}}
                 cell_fall {{0.013 0.023} {0.033 0.043}}
                 fall_transition {{0.014 0.024} {0.034 0.044}}}
            }
            constraints {}
            power {
                {pin Y related A slews {0.02 0.2} loads {0.001 0.004}
                 rise {{0.0011 0.0012} {0.0013 0.0014}}
                 fall {{0.0021 0.0022} {0.0023 0.0024}}}
                {pin A slews {0.02 0.2} rise {0.0001 0.0002} fall {0.0003 0.0004}}
            }
        }
        TAP {
            area 4.4352
            footprint tap
            kind tap
        }
        DFFR_X1 {
            area 70.9632
            footprint dffr
            kind logic
            pins {
                CLK {direction input capacitance 0.0015 rise_capacitance 0.0016 fall_capacitance 0.0014 clock 1 max_transition 1.5}
                D {direction input capacitance 0.0009 rise_capacitance 0.00091 fall_capacitance 0.00089 max_transition 1.5}
                RESET_B {direction input capacitance 0.0025 rise_capacitance 0.0026 fall_capacitance 0.0024 max_transition 1.5}
                Q {direction output function "IQ" max_capacitance 0.3}
            }
            ff {clocked_on CLK next_state D clear "!RESET_B"}
            leakage {
                {when "!CLK&!D&RESET_B&!Q" value 10.5}
                {when "CLK&D&RESET_B&Q" value 12.5}
                {when "!RESET_B&!Q" value 11}
            }
            cell_leakage 11.25
            timing {
                {pin Q related CLK type rising_edge sense non_unate
                 slews {0.02 0.2} loads {0.001 0.004}
                 cell_rise {{0.101 0.121} {0.141 0.161}}
                 rise_transition {{0.015 0.035} {0.016 0.036}}
                 cell_fall {{0.102 0.122} {0.142 0.162}}
                 fall_transition {{0.013 0.033} {0.014 0.034}}}
                {pin Q related RESET_B type clear sense positive_unate
                 slews {0.02 0.2} loads {0.001 0.004}
                 cell_fall {{0.201 0.221} {0.241 0.261}}
                 fall_transition {{0.017 0.037} {0.018 0.038}}}
            }
            constraints {
                {pin D related CLK type setup_rising constrained {0.02 0.2} related_slews {0.02 0.2}
                 rise {{0.051 0.052} {0.053 0.054}}
                 fall {{0.061 0.062} {0.063 0.064}}}
                {pin D related CLK type hold_rising constrained {0.02 0.2} related_slews {0.02 0.2}
                 rise {{-0.011 -0.012} {-0.013 -0.014}}
                 fall {{-0.021 -0.022} {-0.023 -0.024}}}
                {pin RESET_B related CLK type recovery_rising constrained {0.02 0.2} related_slews {0.02 0.2}
                 rise {{0.071 0.072} {0.073 0.074}}}
                {pin RESET_B related CLK type removal_rising constrained {0.02 0.2} related_slews {0.02 0.2}
                 rise {{-0.031 -0.032} {-0.033 -0.034}}}
                {pin CLK related CLK type min_pulse_width slews {0.02 0.2} rise {0.081 0.082} fall {0.091 0.092}}
                {pin RESET_B related RESET_B type min_pulse_width slews {0.02 0.2} fall {0.095 0.096}}
            }
            power {
                {pin Q related CLK slews {0.02 0.2} loads {0.001 0.004}
                 rise {{0.0031 0.0032} {0.0033 0.0034}}
                 fall {{0.0041 0.0042} {0.0043 0.0044}}}
                {pin Q related RESET_B slews {0.02 0.2} loads {0.001 0.004}
                 fall {{0.0051 0.0052} {0.0053 0.0054}}}
                {pin CLK when "!D" slews {0.02 0.2} rise {0.0061 0.0062} fall {0.0071 0.0072}}
                {pin CLK when "D" slews {0.02 0.2} rise {0.0063 0.0064} fall {0.0073 0.0074}}
                {pin CLK slews {0.02 0.2} rise {0.0062 0.0063} fall {0.0072 0.0073}}
            }
        }
    }
}

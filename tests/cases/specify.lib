/* Liberty case for the specify writer. The specify values sit at the second
   slew and the second load of each table; every other entry is 9. */
library (ebbs_specify_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1");
    index_2 ("0.001, 0.01, 0.1");
  }
  cell (INV_X1) {
    area : 6.6528;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("9, 9, 9", "9, 0.05144, 9", "9, 9, 9");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("9, 9, 9", "9, 0.06276, 9", "9, 9, 9");
        }
      }
    }
  }
  cell (DFFR_X1) {
    area : 70.9632;
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_3) {
          index_1 ("0.01, 0.1, 1");
          values ("9, 0.111, 9");
        }
        fall_constraint (mpw_3) {
          index_1 ("0.01, 0.1, 1");
          values ("9, 0.122, 9");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("9, 9, 9", "9, 0.031, 9", "9, 9, 9");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("9, 9, 9", "9, 0.042, 9", "9, 9, 9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("9, 9, 9", "9, -0.013, 9", "9, 9, 9");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("9, 9, 9", "9, -0.024, 9", "9, 9, 9");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("9, 9, 9", "9, 0.075, 9", "9, 9, 9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.01, 0.1, 1");
          values ("9, 9, 9", "9, -0.036, 9", "9, 9, 9");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_3) {
          index_1 ("0.01, 0.1, 1");
          values ("9, 0.133, 9");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("9, 9, 9", "9, 0.144, 9", "9, 9, 9");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("9, 9, 9", "9, 0.155, 9", "9, 9, 9");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_3x3) {
          index_1 ("0.01, 0.1, 1");
          index_2 ("0.001, 0.01, 0.1");
          values ("9, 9, 9", "9, 0.166, 9", "9, 9, 9");
        }
      }
    }
  }
}

/* ======================================================================
   unequal_indices.lib    the same flip-flop with another clock slew index
   ====================================================================== */

library (small_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.001, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.5, 2.5");
    index_2 ("0.1, 0.6, 2.5");
  }
  cell (small_neg_1) {
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.1, 0.2, 0.3", "0.4, 0.6, 0.8", "1.0, 1.4, 1.8");
        }
        fall_constraint (constraint_3x3) {
          values ("0.05, 0.1, 0.15", "0.2, 0.3, 0.4", "0.5, 0.7, 0.9");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.1, 0.0, 0.1", "0.1, 0.2, 0.3", "0.3, 0.4, 0.5");
        }
        fall_constraint (constraint_3x3) {
          values ("0.02, 0.04, 0.06", "0.08, 0.1, 0.12", "0.14, 0.16, 0.18");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_rise (delay_2x2) {
          values ("0.2, 0.9", "0.25, 0.95", "0.5, 1.2");
        }
      }
    }
  }
}

/* ====================================================================
   emitcells_fast_1p32V_m40C    written by emitcells characterise
   ====================================================================

   Measured with ngspice on the netlists that signoff extract writes,
   with the kit's models at process ff, 1.32 V and -40 C.
   Inputs:
     build/extracted/ltcff_neg_1.spice (signoff extract)
     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib, section mos_ff
     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib (sg13g2_dfrbpq_1 indices)
     build/lef/ltcff_neg_1.lef (area)
     cells/ltcff_neg_1.cdl (states held for leakage)

   Delays run from 50% of the input swing to 50% of the output swing,
   and slews from 20% to 80%. Every input is driven by a straight ramp
   from rail to rail that lasts 1.66667 times the slew. The slew and load
   indices are taken from sg13g2_dfrbpq_1 in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib.
   Pulse widths are taken at a clock slew of 0.3294 ns, and pin capacitance
   and the energy of D at 0.0186 ns. The capacitance of CLK is the mean
   charge over swing of its edges with D and Q held, that of D the
   mean of its edges in every state of CLK and Q, and each range spans
   every edge measured. Leakage is the power that VDD delivers at an
   operating point of each state.
   ==================================================================== */

library (emitcells_fast_1p32V_m40C) {
  delay_model                   : table_lookup;
  capacitive_load_unit          (1, pf);
  time_unit                     : "1ns";
  voltage_unit                  : "1V";
  current_unit                  : "1uA";
  pulling_resistance_unit       : "1kohm";
  leakage_power_unit            : "1pW";
  input_threshold_pct_rise      : 50;
  input_threshold_pct_fall      : 50;
  output_threshold_pct_rise     : 50;
  output_threshold_pct_fall     : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library      : 1;
  nom_process                   : 1;
  nom_voltage                   : 1.32;
  nom_temperature               : -40;
  default_operating_conditions  : fast_1p32V_m40C;

  operating_conditions (fast_1p32V_m40C) {
    process     : 1;
    voltage     : 1.32;
    temperature : -40;
  }

  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (clock_power_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }

  cell (ltcff_neg_1) {
    area               : 21.7728;
    cell_leakage_power : 365.241;
    leakage_power () { when : "!CLK&!D&!Q"; value : 495.028; }
    leakage_power () { when : "!CLK&!D&Q"; value : 452.1; }
    leakage_power () { when : "!CLK&D&!Q"; value : 454.333; }
    leakage_power () { when : "!CLK&D&Q"; value : 335.162; }
    leakage_power () { when : "CLK&!D&!Q"; value : 395.15; }
    leakage_power () { when : "CLK&!D&Q"; value : 309.303; }
    leakage_power () { when : "CLK&D&!Q"; value : 302.444; }
    leakage_power () { when : "CLK&D&Q"; value : 178.409; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.00551638;
      rise_capacitance  : 0.00551929;
      fall_capacitance  : 0.00551347;
      rise_capacitance_range (0.0049852, 0.00668658);
      fall_capacitance_range (0.00498233, 0.00642951);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (scalar) { values ("0.237662"); }
        fall_constraint (scalar) { values ("0.548076"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00414978, -0.00419607, -0.00420869, -0.00421476, -0.00421585"); }
        fall_power (clock_power_5) { values ("0.00420069, 0.00421244, 0.00421608, 0.00422165, 0.00422201"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.000162598, -0.000118771, 0.000713273, 0.00652016, 0.0151233"); }
        fall_power (clock_power_5) { values ("0.0134081, 0.0131241, 0.0138408, 0.0193524, 0.0277059"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("-9.99277e-5, -0.000489037, -8.92474e-5, 0.00544414, 0.0151073"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00977175, 0.00904373, 0.00971365, 0.0156366, 0.0244984"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00240066;
      rise_capacitance  : 0.00238671;
      fall_capacitance  : 0.00241461;
      rise_capacitance_range (0.00191579, 0.00271151);
      fall_capacitance_range (0.00204298, 0.00270967);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0924801, 0.475659", \
            "0.795189, 0.988553" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0384018, 0.132739", \
            "1.09281, 1.02177" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0601155, 0.212842", \
            "1.12811, 1.2391" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0179121, 0.15457", \
            "0.687845, 0.843484" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("-0.00049721"); }
        fall_power (scalar) { values ("0.0020994"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.00170516"); }
        fall_power (scalar) { values ("0.00165019"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.0012787"); }
        fall_power (scalar) { values ("0.00977144"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.000949604"); }
        fall_power (scalar) { values ("0.0098585"); }
      }
    }
    pin (Q) {
      direction        : output;
      function         : "IQ";
      max_capacitance  : 0.3;
      timing () {
        related_pin  : "CLK";
        timing_type  : falling_edge;
        timing_sense : non_unate;
        cell_rise (delay_5x5) {
          values ( \
            "0.1235, 0.1657, 0.2384, 0.4399, 0.6495", \
            "0.1471, 0.1893, 0.2622, 0.4637, 0.6732", \
            "0.1865, 0.2289, 0.3016, 0.5032, 0.7127", \
            "0.26243, 0.30614, 0.3788, 0.5802, 0.7897", \
            "0.3092, 0.3545, 0.427, 0.6283, 0.8377" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0209, 0.074, 0.1794, 0.4747, 0.7818", \
            "0.021, 0.074, 0.1797, 0.4744, 0.7818", \
            "0.0224, 0.0743, 0.1794, 0.4748, 0.7818", \
            "0.02682, 0.0755, 0.1799, 0.4748, 0.7818", \
            "0.0309, 0.077, 0.1804, 0.4749, 0.7818" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1019, 0.1504, 0.2163, 0.387, 0.5628", \
            "0.1227, 0.1709, 0.237, 0.4077, 0.5835", \
            "0.1672, 0.2175, 0.2847, 0.4557, 0.6317", \
            "0.2501, 0.3106, 0.3812, 0.5539, 0.7304", \
            "0.3055, 0.3765, 0.4541, 0.6312, 0.8097" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.029, 0.0728, 0.153, 0.3842, 0.6276", \
            "0.029, 0.0727, 0.1529, 0.384, 0.6276", \
            "0.0349, 0.0764, 0.1551, 0.3846, 0.6276", \
            "0.0518, 0.0906, 0.1629, 0.388, 0.6302", \
            "0.0624, 0.1041, 0.1732, 0.3926, 0.6333" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0260326, 0.0263625, 0.0264327, 0.0265794, 0.0266547", \
            "0.0257509, 0.0260883, 0.0261819, 0.0263114, 0.0263832", \
            "0.0274601, 0.0277909, 0.0279267, 0.0280563, 0.0281302", \
            "0.0374107, 0.0375765, 0.0377055, 0.0379642, 0.0380675", \
            "0.0508948, 0.05093, 0.0510012, 0.051186, 0.0513179" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0176075, 0.0184188, 0.0188007, 0.0189942, 0.019047", \
            "0.0174807, 0.0181842, 0.0185961, 0.0188291, 0.01889", \
            "0.0179744, 0.0182532, 0.0186742, 0.0190273, 0.019146", \
            "0.0227529, 0.0222137, 0.0224418, 0.0228567, 0.0230642", \
            "0.0292158, 0.0281184, 0.0283021, 0.0289129, 0.029582" \
          );
        }
      }
    }
  }
}

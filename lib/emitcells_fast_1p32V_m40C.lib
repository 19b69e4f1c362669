/* ====================================================================
   emitcells_fast_1p32V_m40C    written by emitcells characterise
   ====================================================================

   Measured with ngspice on the netlists that signoff extract writes,
   with the kit's models at process ff, 1.32 V and -40 C.
   Inputs:
     build/extracted/ltcff_neg_1.spice (signoff extract)
     build/extracted/ulpff_neg_1.spice (signoff extract)
     build/extracted/tgff_neg_1.spice (signoff extract)
     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib, section mos_ff
     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib (sg13g2_dfrbpq_1 indices)
     build/lef/ltcff_neg_1.lef (area)
     cells/ltcff_neg_1.cdl (states held for leakage)
     build/lef/ulpff_neg_1.lef (area)
     cells/ulpff_neg_1.cdl (states held for leakage)
     build/lef/tgff_neg_1.lef (area)
     cells/tgff_neg_1.cdl (states held for leakage)

   Delays run from 50% of the input swing to 50% of the output swing,
   and slews from 20% to 80%. Every input is driven by a straight ramp
   from rail to rail that lasts 1.66667 times the slew. The slew and load
   indices are taken from sg13g2_dfrbpq_1 in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_fast_1p32V_m40C.lib.
   Pulse widths are taken at the clock slews of setup and hold, and pin
   capacitance and the energy of D at 0.0186 ns. The capacitance of CLK is the
   mean charge over swing of its edges with D and Q held, that of D the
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
  lu_table_template (pulse_2) {
    variable_1 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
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
      capacitance       : 0.00503147;
      rise_capacitance  : 0.00503915;
      fall_capacitance  : 0.00502378;
      rise_capacitance_range (0.00459922, 0.00608358);
      fall_capacitance_range (0.00458578, 0.00577199);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.0986899, 0.617886"); }
        fall_constraint (pulse_2) { values ("0.553964, 0.660987"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00406641, -0.00411454, -0.0041175, -0.00412981, -0.00413071"); }
        fall_power (clock_power_5) { values ("0.00410995, 0.00412944, 0.00412399, 0.00413629, 0.00413654"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.00041183, 0.000215241, 0.00110167, 0.00695078, 0.0155736"); }
        fall_power (clock_power_5) { values ("0.012474, 0.0122513, 0.0129902, 0.01856, 0.0269475"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("-0.000254325, -0.000634782, -0.000215833, 0.005351, 0.0150509"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00997999, 0.00933674, 0.0100667, 0.0160128, 0.0249167"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00213906;
      rise_capacitance  : 0.00212564;
      fall_capacitance  : 0.00215248;
      rise_capacitance_range (0.00168898, 0.00241484);
      fall_capacitance_range (0.00181731, 0.00241286);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0877143, 0.469251", \
            "0.679844, 0.981404" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0372949, 0.133516", \
            "1.12918, 1.0593" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0649971, 0.213693", \
            "1.1645, 1.27675" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0145761, 0.14991", \
            "0.626481, 0.83677" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("-0.000378403"); }
        fall_power (scalar) { values ("0.00196416"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.0017296"); }
        fall_power (scalar) { values ("0.00167078"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.0011407"); }
        fall_power (scalar) { values ("0.00965781"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.000845364"); }
        fall_power (scalar) { values ("0.00968573"); }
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
            "0.1147, 0.1567, 0.2294, 0.431, 0.6406", \
            "0.1397, 0.1818, 0.2546, 0.4561, 0.6657", \
            "0.1798, 0.2221, 0.2948, 0.4963, 0.7058", \
            "0.2546, 0.298, 0.3706, 0.572, 0.78144", \
            "0.2999, 0.3447, 0.4172, 0.6185, 0.828" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0209, 0.0743, 0.1798, 0.475, 0.7822", \
            "0.021, 0.0744, 0.18, 0.4752, 0.7822", \
            "0.0225, 0.0746, 0.1801, 0.4751, 0.7822", \
            "0.027, 0.0758, 0.1804, 0.4751, 0.78211", \
            "0.0308, 0.0773, 0.1808, 0.4751, 0.7821" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1027, 0.151, 0.217, 0.3877, 0.5635", \
            "0.1231, 0.1712, 0.2372, 0.4079, 0.5839", \
            "0.1673, 0.2174, 0.2845, 0.4557, 0.6316", \
            "0.2511, 0.3108, 0.3811, 0.5537, 0.7302", \
            "0.3072, 0.3771, 0.4542, 0.6311, 0.8094" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0298, 0.0732, 0.1536, 0.3846, 0.6282", \
            "0.0297, 0.0733, 0.1536, 0.3848, 0.6282", \
            "0.0358, 0.077, 0.1558, 0.3853, 0.6284", \
            "0.053, 0.0912, 0.1635, 0.3887, 0.631", \
            "0.0641, 0.105, 0.174, 0.3937, 0.6342" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0248665, 0.0252241, 0.0252895, 0.0254112, 0.0254773", \
            "0.0247987, 0.0251788, 0.0252578, 0.0253755, 0.0254261", \
            "0.0266635, 0.027031, 0.0271755, 0.0273012, 0.0273633", \
            "0.036716, 0.0369091, 0.037035, 0.0372897, 0.0373719", \
            "0.0502005, 0.0502528, 0.0503465, 0.0505485, 0.0506777" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0175324, 0.0184118, 0.0188419, 0.0190719, 0.0191327", \
            "0.0173823, 0.0181411, 0.0185972, 0.018864, 0.0189382", \
            "0.0178653, 0.0181812, 0.0186348, 0.0190304, 0.0191666", \
            "0.0227013, 0.0221606, 0.0224151, 0.0228651, 0.0230916", \
            "0.028908, 0.0280661, 0.0282766, 0.028937, 0.0296177" \
          );
        }
      }
    }
  }

  cell (ulpff_neg_1) {
    area               : 36.288;
    cell_leakage_power : 503.257;
    leakage_power () { when : "!CLK&!D&!Q"; value : 633.058; }
    leakage_power () { when : "!CLK&!D&Q"; value : 596.11; }
    leakage_power () { when : "!CLK&D&!Q"; value : 585.926; }
    leakage_power () { when : "!CLK&D&Q"; value : 476.63; }
    leakage_power () { when : "CLK&!D&!Q"; value : 503.184; }
    leakage_power () { when : "CLK&!D&Q"; value : 409.406; }
    leakage_power () { when : "CLK&D&!Q"; value : 408.234; }
    leakage_power () { when : "CLK&D&Q"; value : 413.505; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.00527588;
      rise_capacitance  : 0.00528239;
      fall_capacitance  : 0.00526937;
      rise_capacitance_range (0.00509064, 0.00691305);
      fall_capacitance_range (0.00507631, 0.00638493);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.162896, 0.830517"); }
        fall_constraint (pulse_2) { values ("0.496013, 0.861674"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00611704, -0.00618972, -0.00620818, -0.00623004, -0.00623322"); }
        fall_power (clock_power_5) { values ("0.00613383, 0.00619567, 0.00620565, 0.00623276, 0.00623821"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("-0.00454824, -0.00456757, -0.00457811, -0.00458255, -0.00459967"); }
        fall_power (clock_power_5) { values ("0.00455923, 0.00458049, 0.00458837, 0.00458636, 0.00458653"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("-0.000167263, -0.000716478, -0.000321606, 0.0056781, 0.0165532"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00867975, 0.00832751, 0.0089246, 0.014965, 0.0238553"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00439509;
      rise_capacitance  : 0.0043888;
      fall_capacitance  : 0.00440139;
      rise_capacitance_range (0.00396864, 0.00479978);
      fall_capacitance_range (0.00413539, 0.00479658);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0675719, 0.422463", \
            "0.362966, 0.767793" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.18208, 0.609944", \
            "1.41334, 1.12813" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.121865, 0.372125", \
            "1.52306, 1.5063" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.00219688, -0.0297011", \
            "0.202379, 0.347314" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("0.00133618"); }
        fall_power (scalar) { values ("0.00648826"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.000540882"); }
        fall_power (scalar) { values ("0.0069432"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.00304628"); }
        fall_power (scalar) { values ("0.0138211"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.0185146"); }
        fall_power (scalar) { values ("0.0204744"); }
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
            "0.11935, 0.16298, 0.23564, 0.4371, 0.64653", \
            "0.14924, 0.19301, 0.26578, 0.46715, 0.67659", \
            "0.1891, 0.2331, 0.30586, 0.50727, 0.71679", \
            "0.21933, 0.26473, 0.33759, 0.5389, 0.74838", \
            "0.2044, 0.2509, 0.3238, 0.5252, 0.7346" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.02164, 0.07415, 0.17929, 0.47448, 0.78163", \
            "0.0217, 0.0742, 0.1795, 0.4743, 0.78164", \
            "0.0226, 0.07428, 0.17914, 0.47428, 0.78156", \
            "0.02584, 0.0753, 0.1796, 0.47439, 0.78143", \
            "0.0286, 0.0762, 0.1796, 0.4743, 0.7816" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.157, 0.218, 0.2924, 0.4683, 0.6449", \
            "0.1748, 0.2355, 0.3099, 0.4859, 0.6624", \
            "0.2268, 0.289, 0.3641, 0.5406, 0.7172", \
            "0.3476, 0.4193, 0.4987, 0.678, 0.8561", \
            "0.4416, 0.5245, 0.6115, 0.7951, 0.9742" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.039, 0.0858, 0.1643, 0.3894, 0.6302", \
            "0.0389, 0.0858, 0.1644, 0.3896, 0.6301", \
            "0.042, 0.0883, 0.1656, 0.3899, 0.6303", \
            "0.0577, 0.102, 0.1748, 0.3952, 0.6346", \
            "0.0683, 0.1161, 0.1865, 0.3997, 0.6368" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0325729, 0.0328329, 0.0327936, 0.0328348, 0.0328745", \
            "0.0328643, 0.0331338, 0.0331236, 0.0331436, 0.0331836", \
            "0.0342331, 0.0345437, 0.0346359, 0.034652, 0.0346877", \
            "0.041481, 0.041596, 0.0416935, 0.0419152, 0.0420293", \
            "0.0507934, 0.050739, 0.0507874, 0.0509497, 0.0510671" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0218933, 0.0221045, 0.022491, 0.0227378, 0.0228037", \
            "0.021674, 0.0218659, 0.0222383, 0.0225083, 0.0225779", \
            "0.0221018, 0.0219854, 0.0222807, 0.0226297, 0.0227354", \
            "0.0267002, 0.0258264, 0.0258158, 0.0260466, 0.0261898", \
            "0.0332585, 0.03145, 0.031259, 0.0314654, 0.0316689" \
          );
        }
      }
    }
  }

  cell (tgff_neg_1) {
    area               : 32.6592;
    cell_leakage_power : 588.337;
    leakage_power () { when : "!CLK&!D&!Q"; value : 648.219; }
    leakage_power () { when : "!CLK&!D&Q"; value : 603.065; }
    leakage_power () { when : "!CLK&D&!Q"; value : 654.356; }
    leakage_power () { when : "!CLK&D&Q"; value : 554.993; }
    leakage_power () { when : "CLK&!D&!Q"; value : 608.312; }
    leakage_power () { when : "CLK&!D&Q"; value : 544.378; }
    leakage_power () { when : "CLK&D&!Q"; value : 605.757; }
    leakage_power () { when : "CLK&D&Q"; value : 487.613; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.00247762;
      rise_capacitance  : 0.00247799;
      fall_capacitance  : 0.00247725;
      rise_capacitance_range (0.00247585, 0.00248105);
      fall_capacitance_range (0.00232833, 0.00263145);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.0844668, 0.640406"); }
        fall_constraint (pulse_2) { values ("0.0830306, 0.40753"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("0.0148486, 0.0147108, 0.0157028, 0.0221468, 0.0321393"); }
        fall_power (clock_power_5) { values ("0.0188197, 0.0187197, 0.01976, 0.0263575, 0.0364358"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.0153767, 0.015241, 0.0162318, 0.0226869, 0.0326727"); }
        fall_power (clock_power_5) { values ("0.0184825, 0.0183702, 0.0193975, 0.0259876, 0.0360609"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("0.0280345, 0.0279302, 0.0292563, 0.0365264, 0.0471922"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.0253752, 0.0251988, 0.0262207, 0.0334817, 0.0446291"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00264642;
      rise_capacitance  : 0.00264756;
      fall_capacitance  : 0.00264529;
      rise_capacitance_range (0.00263467, 0.00266205);
      fall_capacitance_range (0.00262798, 0.00266159);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.00880375, -0.181989", \
            "0.378432, 0.159803" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0427571, -0.0415008", \
            "0.249205, 0.150652" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0205332, 0.229515", \
            "-0.202158, -0.0345859" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "-0.0199019, 0.070827", \
            "-0.137069, -0.101068" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("0.00224447"); }
        fall_power (scalar) { values ("0.00502719"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("0.00100678"); }
        fall_power (scalar) { values ("0.00645584"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.0108432"); }
        fall_power (scalar) { values ("0.0142012"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.0098039"); }
        fall_power (scalar) { values ("0.0156688"); }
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
            "0.1678, 0.21338, 0.28624, 0.48756, 0.69702", \
            "0.1983, 0.24388, 0.31672, 0.5181, 0.72755", \
            "0.2566, 0.30213, 0.375, 0.57637, 0.7858", \
            "0.3478, 0.3934, 0.46621, 0.66761, 0.877", \
            "0.3945, 0.4402, 0.5131, 0.7145, 0.924" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0167, 0.06872, 0.17382, 0.46876, 0.77589", \
            "0.0168, 0.06867, 0.1738, 0.4689, 0.77583", \
            "0.0166, 0.06872, 0.1738, 0.46886, 0.77581", \
            "0.0167, 0.0687, 0.17353, 0.46878, 0.7757", \
            "0.0168, 0.0688, 0.1739, 0.4689, 0.7758" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1374, 0.1772, 0.2385, 0.4072, 0.5825", \
            "0.1678, 0.2076, 0.2689, 0.4376, 0.6129", \
            "0.2272, 0.2671, 0.3284, 0.4971, 0.6725", \
            "0.3229, 0.3628, 0.4241, 0.5928, 0.7683", \
            "0.3757, 0.4161, 0.4772, 0.6458, 0.8213" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0143, 0.056, 0.1386, 0.373, 0.617", \
            "0.0143, 0.0559, 0.1386, 0.373, 0.617", \
            "0.0143, 0.056, 0.1386, 0.3731, 0.6172", \
            "0.0148, 0.0561, 0.1386, 0.3732, 0.6173", \
            "0.0156, 0.0562, 0.1384, 0.3728, 0.6172" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.036514, 0.0368442, 0.0369176, 0.036965, 0.0369912", \
            "0.0364421, 0.0367784, 0.0368535, 0.0368932, 0.0369276", \
            "0.0377629, 0.0381001, 0.0381663, 0.0382232, 0.0382426", \
            "0.0451323, 0.045448, 0.0455242, 0.0456114, 0.0456186", \
            "0.0558555, 0.0561881, 0.0562668, 0.0563288, 0.0563722" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0343169, 0.0347795, 0.0349237, 0.035002, 0.035027", \
            "0.0340885, 0.0345656, 0.0347009, 0.034779, 0.0348029", \
            "0.0350711, 0.0355287, 0.0356798, 0.0357653, 0.0357775", \
            "0.0422915, 0.0427194, 0.0428589, 0.0429329, 0.042967", \
            "0.053426, 0.0538112, 0.0539577, 0.0540233, 0.0540592" \
          );
        }
      }
    }
  }
}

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
   Setup and hold are taken with Q at 0.001 pF, and hold also at 0.3 pF in
   a cell in which a device takes Q on its gate, the larger margin
   written. Pulse widths are taken at the first and last clock slew of
   setup and hold, and pin capacitance and the energy of D at 0.0186 ns.
   The capacitance of CLK is the mean charge over swing of its edges
   with D and Q held, that of D the mean of its edges in every state of
   CLK and Q, and each range spans every edge measured. Leakage is the
   power that VDD delivers at an operating point of each state.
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
  lu_table_template (constraint_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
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
        rise_constraint (pulse_2) { values ("0.100725, 0.617886"); }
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
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0893116, 0.105907, 0.131101, 0.168906, 0.228895, 0.319844, 0.469251", \
            "0.118315, 0.136687, 0.157666, 0.192688, 0.252606, 0.340347, 0.477239", \
            "0.148509, 0.161847, 0.181057, 0.213995, 0.270466, 0.361749, 0.485308", \
            "0.191098, 0.20675, 0.22164, 0.256384, 0.309334, 0.39433, 0.523511", \
            "0.254758, 0.269494, 0.285448, 0.309014, 0.366719, 0.465649, 0.605999", \
            "0.37705, 0.394947, 0.413942, 0.439112, 0.478766, 0.574149, 0.739104", \
            "0.71541, 0.776005, 0.811101, 0.830296, 0.842066, 0.870663, 0.981504" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.044585, 0.0412141, 0.0433531, 0.0545433, 0.0754197, 0.097353, 0.13353", \
            "0.0676075, 0.0648798, 0.0659771, 0.0747348, 0.0949648, 0.119683, 0.158517", \
            "0.0938604, 0.0879266, 0.0868281, 0.097364, 0.117563, 0.144002, 0.179685", \
            "0.149355, 0.134103, 0.135375, 0.140623, 0.154442, 0.178713, 0.214044", \
            "0.294262, 0.237399, 0.217508, 0.225183, 0.241762, 0.263626, 0.29792", \
            "0.606318, 0.505443, 0.456875, 0.417454, 0.427524, 0.455179, 0.519216", \
            "1.23515, 1.05632, 0.969912, 0.881522, 0.880463, 0.950285, 1.09569" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.130539, 0.1489, 0.169619, 0.20963, 0.251953, 0.304993, 0.405667", \
            "0.149974, 0.170828, 0.187251, 0.222129, 0.272088, 0.327466, 0.411918", \
            "0.167118, 0.186712, 0.207657, 0.240311, 0.280268, 0.332203, 0.423157", \
            "0.20854, 0.221491, 0.23722, 0.265756, 0.307953, 0.353896, 0.451365", \
            "0.365876, 0.343785, 0.33602, 0.332963, 0.357217, 0.407119, 0.489979", \
            "0.682794, 0.618838, 0.589139, 0.565551, 0.575414, 0.629675, 0.716207", \
            "1.32345, 1.16678, 1.10378, 1.04507, 1.06359, 1.14272, 1.2769" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.016168, 0.0341633, 0.0444725, 0.0616557, 0.0828622, 0.110295, 0.134941", \
            "0.017639, 0.0352295, 0.0460504, 0.0607891, 0.0847163, 0.112516, 0.134462", \
            "0.0275638, 0.0461752, 0.0558764, 0.0712062, 0.0948953, 0.121135, 0.139331", \
            "0.0538379, 0.0721564, 0.0835302, 0.0996132, 0.128632, 0.154012, 0.16083", \
            "0.125072, 0.147156, 0.149766, 0.170002, 0.204107, 0.23497, 0.239875", \
            "0.280171, 0.311043, 0.313236, 0.339326, 0.374531, 0.438149, 0.430452", \
            "0.64426, 0.683071, 0.69537, 0.706867, 0.750107, 0.843132, 0.836864" \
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
        rise_constraint (pulse_2) { values ("0.165589, 0.830517"); }
        fall_constraint (pulse_2) { values ("0.501179, 0.861674"); }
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
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0692005, 0.0917166, 0.11569, 0.152172, 0.211206, 0.294938, 0.422442", \
            "0.0979807, 0.119295, 0.139403, 0.173749, 0.226603, 0.303633, 0.450244", \
            "0.122937, 0.140903, 0.159671, 0.187329, 0.242911, 0.324186, 0.459364", \
            "0.158243, 0.169201, 0.188408, 0.21759, 0.269963, 0.342326, 0.477568", \
            "0.207359, 0.218402, 0.22908, 0.256225, 0.308598, 0.393801, 0.536934", \
            "0.273826, 0.286475, 0.298922, 0.333385, 0.385679, 0.470911, 0.64086", \
            "0.363008, 0.383204, 0.414245, 0.46689, 0.516862, 0.597781, 0.802921" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.1862, 0.179128, 0.191438, 0.235947, 0.311568, 0.422092, 0.609944", \
            "0.207493, 0.202527, 0.213188, 0.259513, 0.331273, 0.445009, 0.640642", \
            "0.223412, 0.216352, 0.227827, 0.27311, 0.343359, 0.455538, 0.650259", \
            "0.254593, 0.245972, 0.251643, 0.286612, 0.358053, 0.47677, 0.669468", \
            "0.360298, 0.347169, 0.331231, 0.337311, 0.393151, 0.502902, 0.682403", \
            "0.70965, 0.642916, 0.584749, 0.555891, 0.544915, 0.583896, 0.725526", \
            "1.46819, 1.36034, 1.26056, 1.16948, 1.11167, 1.14657, 1.16579" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.252908, 0.270084, 0.289686, 0.324856, 0.38929, 0.472459, 0.587829", \
            "0.276215, 0.292131, 0.30737, 0.341376, 0.407713, 0.483731, 0.604906", \
            "0.297043, 0.313596, 0.328042, 0.364658, 0.427315, 0.503274, 0.618857", \
            "0.342538, 0.361713, 0.377796, 0.412218, 0.471941, 0.542164, 0.652512", \
            "0.458366, 0.468242, 0.483369, 0.509788, 0.555205, 0.623022, 0.720073", \
            "0.842008, 0.81725, 0.793928, 0.777236, 0.779471, 0.809553, 0.903803", \
            "1.61447, 1.55034, 1.47754, 1.42296, 1.39654, 1.43273, 1.54394" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.00219598, 0.0182339, 0.0289532, 0.0370655, 0.0381079, 0.0208347, -0.0320686", \
            "-0.00914625, 0.0143183, 0.0259167, 0.0368353, 0.038603, 0.0181725, -0.0345819", \
            "-0.0120372, 0.0200207, 0.0329108, 0.0447665, 0.0476077, 0.0261012, -0.0294274", \
            "-0.00458223, 0.0337138, 0.0509132, 0.0649328, 0.0687578, 0.0432285, -0.0152732", \
            "0.0239446, 0.0809599, 0.101903, 0.119821, 0.119996, 0.0833471, 0.01766", \
            "0.0936435, 0.201691, 0.231, 0.25162, 0.244794, 0.190443, 0.112177", \
            "0.22918, 0.467363, 0.550227, 0.570315, 0.516862, 0.421519, 0.347384" \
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
        rise_constraint (constraint_7x7) {
          values ( \
            "0.00880477, -0.0207323, -0.0431916, -0.0746997, -0.111689, -0.149012, -0.187253", \
            "0.0404281, 0.00959863, -0.013219, -0.04512, -0.0830055, -0.12345, -0.158876", \
            "0.0677852, 0.0347837, 0.0114357, -0.0209606, -0.0596753, -0.101464, -0.139596", \
            "0.109269, 0.0761899, 0.0495881, 0.0170249, -0.0247697, -0.0698553, -0.10884", \
            "0.165239, 0.134745, 0.11141, 0.0746729, 0.031077, -0.0155415, -0.0572224", \
            "0.248828, 0.216442, 0.195176, 0.161714, 0.11777, 0.0686942, 0.0238814", \
            "0.369234, 0.340054, 0.32212, 0.289345, 0.245577, 0.195331, 0.150467" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.0446021, 0.0227761, 0.0102629, -0.00591782, -0.0231959, -0.0386821, -0.0415008", \
            "0.0710346, 0.0484187, 0.0359863, 0.0198241, 0.00194117, -0.0139357, -0.017855", \
            "0.0915888, 0.0671055, 0.0533037, 0.037874, 0.0200115, 0.00371187, 0.000491914", \
            "0.119053, 0.0933692, 0.0796597, 0.0614633, 0.0430167, 0.0287242, 0.0261491", \
            "0.157206, 0.127864, 0.111382, 0.0956565, 0.0751014, 0.0582397, 0.0569514", \
            "0.198055, 0.165011, 0.148495, 0.129892, 0.112241, 0.0956447, 0.0971971", \
            "0.240184, 0.206842, 0.189892, 0.166433, 0.147452, 0.13308, 0.13673" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0223811, 0.0512959, 0.0751957, 0.10372, 0.142999, 0.185664, 0.229515", \
            "-0.00565146, 0.0242406, 0.0460303, 0.0755401, 0.115634, 0.155033, 0.198326", \
            "-0.0243868, 0.00373539, 0.0261734, 0.0556942, 0.0974139, 0.141654, 0.182156", \
            "-0.0495185, -0.0239361, -0.00334188, 0.0267055, 0.0667522, 0.111852, 0.153345", \
            "-0.084793, -0.0632961, -0.0436145, -0.0165842, 0.0218138, 0.0663279, 0.112963", \
            "-0.130397, -0.116244, -0.101146, -0.0753272, -0.041539, 0.000827048, 0.0483526", \
            "-0.193127, -0.190453, -0.179727, -0.161103, -0.130724, -0.0935593, -0.0508198" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "-0.0210065, -0.000757754, 0.0109277, 0.0254696, 0.0403639, 0.0543543, 0.0576637", \
            "-0.0464856, -0.0262119, -0.0143122, 0.00112, 0.0166719, 0.0316658, 0.0325715", \
            "-0.0610132, -0.0418071, -0.0300171, -0.0162475, -0.000206992, 0.0143714, 0.0149321", \
            "-0.0811509, -0.0614204, -0.0505206, -0.0376931, -0.0223142, -0.0102829, -0.00927523", \
            "-0.103889, -0.0860996, -0.0765917, -0.0628409, -0.0489057, -0.0381867, -0.039956", \
            "-0.127471, -0.107617, -0.100998, -0.0890434, -0.0770061, -0.0698169, -0.0727284", \
            "-0.141669, -0.117749, -0.114361, -0.10258, -0.099447, -0.0944647, -0.105743" \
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

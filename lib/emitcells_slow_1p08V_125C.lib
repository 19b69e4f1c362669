/* ====================================================================
   emitcells_slow_1p08V_125C    written by emitcells characterise
   ====================================================================

   Measured with ngspice on the netlists that signoff extract writes,
   with the kit's models at process ss, 1.08 V and 125 C.
   Inputs:
     build/extracted/ltcff_neg_1.spice (signoff extract)
     build/extracted/ulpff_neg_1.spice (signoff extract)
     build/extracted/tgff_neg_1.spice (signoff extract)
     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib, section mos_ss
     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib (sg13g2_dfrbpq_1 indices)
     build/lef/ltcff_neg_1.lef (area)
     cells/ltcff_neg_1.cdl (states held for leakage)
     build/lef/ulpff_neg_1.lef (area)
     cells/ulpff_neg_1.cdl (states held for leakage)
     build/lef/tgff_neg_1.lef (area)
     cells/tgff_neg_1.cdl (states held for leakage)

   Delays run from 50% of the input swing to 50% of the output swing,
   and slews from 20% to 80%. Every input is driven by a straight ramp
   from rail to rail that lasts 1.66667 times the slew. The slew and load
   indices are taken from sg13g2_dfrbpq_1 in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib.
   Setup and hold are taken with Q at 0.001 pF, and hold also at 0.3 pF in
   a cell in which a device takes Q on its gate, the larger margin
   written. Pulse widths are taken at the first and last clock slew of
   setup and hold, and pin capacitance and the energy of D at 0.0186 ns.
   The capacitance of CLK is the mean charge over swing of its edges
   with D and Q held, that of D the mean of its edges in every state of
   CLK and Q, and each range spans every edge measured. Leakage is the
   power that VDD delivers at an operating point of each state.
   ==================================================================== */

library (emitcells_slow_1p08V_125C) {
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
  nom_voltage                   : 1.08;
  nom_temperature               : 125;
  default_operating_conditions  : slow_1p08V_125C;

  operating_conditions (slow_1p08V_125C) {
    process     : 1;
    voltage     : 1.08;
    temperature : 125;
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
    cell_leakage_power : 1151.54;
    leakage_power () { when : "!CLK&!D&!Q"; value : 988.451; }
    leakage_power () { when : "!CLK&!D&Q"; value : 976.658; }
    leakage_power () { when : "!CLK&D&!Q"; value : 1019.75; }
    leakage_power () { when : "!CLK&D&Q"; value : 630.059; }
    leakage_power () { when : "CLK&!D&!Q"; value : 905.548; }
    leakage_power () { when : "CLK&!D&Q"; value : 1195.64; }
    leakage_power () { when : "CLK&D&!Q"; value : 1820.22; }
    leakage_power () { when : "CLK&D&Q"; value : 1676.03; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.00474956;
      rise_capacitance  : 0.00474984;
      fall_capacitance  : 0.00474928;
      rise_capacitance_range (0.00429676, 0.00571775);
      fall_capacitance_range (0.004303, 0.00542951);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.232766, 1.25823"); }
        fall_constraint (pulse_2) { values ("1.33745, 1.38641"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00250572, -0.00255353, -0.00256583, -0.00257028, -0.00257218"); }
        fall_power (clock_power_5) { values ("0.00257916, 0.0025797, 0.00257871, 0.00258191, 0.00258092"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.000624427, 0.000416605, 0.000303613, 0.000762993, 0.0016946"); }
        fall_power (clock_power_5) { values ("0.00811932, 0.00790177, 0.0078053, 0.00806407, 0.00884397"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("0.000341114, 0.000110156, -8.02376e-5, 8.10447e-5, 0.000788356"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00708782, 0.0067254, 0.00631998, 0.00660211, 0.00755524"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00199233;
      rise_capacitance  : 0.0019809;
      fall_capacitance  : 0.00200377;
      rise_capacitance_range (0.001602, 0.00224199);
      fall_capacitance_range (0.00172027, 0.00223844);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.204821, 0.22642, 0.249618, 0.306448, 0.418087, 0.605723, 0.870082", \
            "0.237959, 0.258733, 0.279857, 0.336275, 0.447716, 0.615769, 0.879107", \
            "0.267952, 0.290486, 0.31418, 0.369027, 0.468214, 0.641928, 0.915208", \
            "0.334308, 0.353001, 0.37988, 0.425367, 0.524448, 0.680235, 0.936297", \
            "0.463951, 0.480141, 0.5005, 0.540387, 0.626953, 0.782623, 1.03677", \
            "0.633419, 0.642017, 0.664533, 0.706833, 0.790004, 0.929859, 1.16255", \
            "0.91347, 0.90746, 0.933701, 0.949864, 1.032, 1.14758, 1.39746" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.105029, 0.0880979, 0.0806617, 0.0621655, 0.0544824, 0.0840772, 0.179502", \
            "0.135149, 0.122474, 0.110584, 0.0947245, 0.0878246, 0.119483, 0.219306", \
            "0.165855, 0.150819, 0.141683, 0.122189, 0.115134, 0.14989, 0.248712", \
            "0.222255, 0.201429, 0.194647, 0.17805, 0.168078, 0.200842, 0.3047", \
            "0.353435, 0.326949, 0.304742, 0.282945, 0.266915, 0.295472, 0.387355", \
            "0.660347, 0.590258, 0.554866, 0.497988, 0.482843, 0.483032, 0.572842", \
            "1.39101, 1.27488, 1.18504, 1.03859, 0.88651, 0.866272, 0.91467" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.310921, 0.340011, 0.358852, 0.415783, 0.505747, 0.654635, 0.804789", \
            "0.339655, 0.360525, 0.386369, 0.438895, 0.537765, 0.688771, 0.845623", \
            "0.364618, 0.384871, 0.419497, 0.458358, 0.553641, 0.712238, 0.867395", \
            "0.421304, 0.43588, 0.462486, 0.517731, 0.607266, 0.745066, 0.907674", \
            "0.522274, 0.535583, 0.560923, 0.60411, 0.687004, 0.822953, 0.976279", \
            "0.841703, 0.821103, 0.82683, 0.817891, 0.862543, 0.978201, 1.10988", \
            "1.56594, 1.51791, 1.47978, 1.42353, 1.34813, 1.33174, 1.36263" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.0389478, 0.0690878, 0.0944289, 0.13216, 0.18128, 0.245077, 0.330838", \
            "0.0262399, 0.0560953, 0.0805281, 0.11913, 0.167296, 0.227378, 0.316548", \
            "0.0280165, 0.0552248, 0.0786422, 0.113244, 0.163426, 0.224945, 0.315507", \
            "0.039184, 0.0636236, 0.08894, 0.124225, 0.167776, 0.228893, 0.313384", \
            "0.0722411, 0.0975299, 0.121282, 0.161449, 0.196617, 0.259333, 0.352787", \
            "0.165977, 0.193272, 0.21832, 0.25881, 0.299977, 0.356093, 0.46644", \
            "0.419041, 0.451391, 0.479848, 0.530914, 0.55975, 0.611979, 0.75827" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("-0.000141223"); }
        fall_power (scalar) { values ("0.00120845"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.00106416"); }
        fall_power (scalar) { values ("0.0010494"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.00110874"); }
        fall_power (scalar) { values ("0.00620833"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.00086032"); }
        fall_power (scalar) { values ("0.00621529"); }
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
            "0.2855, 0.3875, 0.5667, 1.064, 1.5816", \
            "0.3235, 0.4257, 0.6051, 1.1022, 1.6198", \
            "0.4115, 0.5138, 0.6937, 1.1908, 1.7084", \
            "0.5962, 0.6993, 0.8786, 1.3758, 1.8935", \
            "0.7364, 0.8413, 1.0203, 1.517, 2.0345" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0479, 0.1781, 0.4331, 1.1442, 1.8852", \
            "0.0482, 0.1781, 0.4334, 1.1441, 1.8852", \
            "0.0486, 0.1782, 0.4333, 1.1441, 1.8852", \
            "0.0548, 0.1791, 0.433, 1.1441, 1.8853", \
            "0.0629, 0.1811, 0.4336, 1.1438, 1.885" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.2535, 0.3713, 0.5346, 0.9614, 1.4023", \
            "0.2795, 0.3971, 0.5605, 0.9873, 1.4282", \
            "0.3539, 0.471, 0.6346, 1.0618, 1.5029", \
            "0.551, 0.6791, 0.8459, 1.2749, 1.7158", \
            "0.6885, 0.8351, 1.0056, 1.434, 1.8758" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0725, 0.1778, 0.3727, 0.933, 1.5226", \
            "0.0726, 0.1778, 0.3727, 0.9329, 1.5226", \
            "0.0728, 0.1781, 0.3727, 0.933, 1.5226", \
            "0.1011, 0.1943, 0.382, 0.9365, 1.5238", \
            "0.135, 0.22, 0.395, 0.942, 1.529" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0158948, 0.0161698, 0.0162491, 0.0161872, 0.00365521", \
            "0.0156832, 0.0159693, 0.0160475, 0.0159889, 0.00341408", \
            "0.0157412, 0.0160203, 0.0161217, 0.0160701, 0.00420412", \
            "0.0165536, 0.0168292, 0.01697, 0.0170325, 0.00948187", \
            "0.0181659, 0.0183983, 0.0185414, 0.0186774, 0.015232" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0112129, 0.0118406, 0.0121006, 0.01224, 0.0122753", \
            "0.0111218, 0.0117343, 0.0119969, 0.0121419, 0.0121775", \
            "0.0110313, 0.0115593, 0.0118477, 0.0120289, 0.0120778", \
            "0.0111205, 0.0114094, 0.0116963, 0.0119658, 0.0120671", \
            "0.0117641, 0.0118323, 0.0120664, 0.0123495, 0.0124732" \
          );
        }
      }
    }
  }

  cell (ulpff_neg_1) {
    area               : 36.288;
    cell_leakage_power : 1311.53;
    leakage_power () { when : "!CLK&!D&!Q"; value : 1223.09; }
    leakage_power () { when : "!CLK&!D&Q"; value : 857.861; }
    leakage_power () { when : "!CLK&D&!Q"; value : 1550.15; }
    leakage_power () { when : "!CLK&D&Q"; value : 866.824; }
    leakage_power () { when : "CLK&!D&!Q"; value : 1082.45; }
    leakage_power () { when : "CLK&!D&Q"; value : 1392.77; }
    leakage_power () { when : "CLK&D&!Q"; value : 2579.76; }
    leakage_power () { when : "CLK&D&Q"; value : 939.347; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.00498712;
      rise_capacitance  : 0.00499119;
      fall_capacitance  : 0.00498306;
      rise_capacitance_range (0.00485511, 0.00650719);
      fall_capacitance_range (0.00484672, 0.00598613);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.41148, 1.31003"); }
        fall_constraint (pulse_2) { values ("1.24106, 1.66112"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00382108, -0.00388966, -0.00390547, -0.0039244, -0.00392841"); }
        fall_power (clock_power_5) { values ("0.00387389, 0.00391342, 0.00391459, 0.00393481, 0.00393805"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("-0.00289245, -0.00289966, -0.00290827, -0.00291005, -0.00292371"); }
        fall_power (clock_power_5) { values ("0.00289139, 0.0028982, 0.00290676, 0.00290717, 0.00290762"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("0.000542958, 0.000171671, -9.95393e-5, 2.47470e-5, 0.000784116"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00627799, 0.00595886, 0.00574557, 0.00595921, 0.00693608"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00413279;
      rise_capacitance  : 0.0041273;
      fall_capacitance  : 0.00413828;
      rise_capacitance_range (0.00376679, 0.00450308);
      fall_capacitance_range (0.00391799, 0.00451626);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.156596, 0.181688, 0.209235, 0.270451, 0.380442, 0.558846, 0.80797", \
            "0.187398, 0.214461, 0.242149, 0.297828, 0.408381, 0.566118, 0.81547", \
            "0.220428, 0.241816, 0.273312, 0.328306, 0.426458, 0.590753, 0.824183", \
            "0.282375, 0.308848, 0.332615, 0.388736, 0.478664, 0.625001, 0.868975", \
            "0.392998, 0.412953, 0.429576, 0.471406, 0.557394, 0.699983, 0.935306", \
            "0.534904, 0.552515, 0.572657, 0.607816, 0.676556, 0.826015, 1.04666", \
            "0.743114, 0.754378, 0.756502, 0.78768, 0.856169, 0.997856, 1.20976" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.464975, 0.443079, 0.435007, 0.447104, 0.550508, 0.741782, 1.01954", \
            "0.498441, 0.48299, 0.466281, 0.485889, 0.585898, 0.770508, 1.05755", \
            "0.526764, 0.512427, 0.499347, 0.50954, 0.611125, 0.800407, 1.0688", \
            "0.569929, 0.551574, 0.538028, 0.550055, 0.651582, 0.844625, 1.12013", \
            "0.63523, 0.614155, 0.605029, 0.613222, 0.70872, 0.897513, 1.1668", \
            "0.834331, 0.812395, 0.798987, 0.771413, 0.803596, 0.978486, 1.22502", \
            "1.50643, 1.43182, 1.37252, 1.28114, 1.21364, 1.1817, 1.36035" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.6335, 0.651436, 0.668719, 0.718742, 0.801478, 0.983491, 1.21553", \
            "0.664731, 0.68424, 0.702992, 0.74912, 0.825907, 0.994218, 1.22886", \
            "0.686684, 0.701371, 0.733058, 0.767679, 0.850983, 1.02295, 1.26219", \
            "0.744349, 0.754052, 0.775625, 0.818691, 0.912825, 1.08329, 1.31062", \
            "0.85523, 0.865025, 0.894309, 0.935124, 1.01349, 1.17863, 1.39486", \
            "1.10555, 1.12383, 1.15289, 1.18779, 1.26321, 1.41269, 1.61549", \
            "1.84398, 1.82499, 1.82462, 1.81252, 1.78561, 1.85682, 2.01856" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.00489746, 0.0366297, 0.0628541, 0.10414, 0.154649, 0.209829, 0.245019", \
            "-0.0188084, 0.0133653, 0.0348704, 0.0706513, 0.127477, 0.181512, 0.2223", \
            "-0.0317103, 0.00407896, 0.0273981, 0.0612984, 0.112542, 0.168912, 0.212793", \
            "-0.0473912, -0.00986068, 0.0223314, 0.0659564, 0.121301, 0.177794, 0.20664", \
            "-0.0642042, -0.0230671, 0.0200366, 0.087586, 0.156569, 0.221741, 0.260297", \
            "-0.0596861, -0.00271388, 0.0535108, 0.138353, 0.238515, 0.32212, 0.378365", \
            "0.0323217, 0.103523, 0.188035, 0.314976, 0.454726, 0.580252, 0.649063" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("0.00108583"); }
        fall_power (scalar) { values ("0.0041768"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.000185801"); }
        fall_power (scalar) { values ("0.0045096"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.00258394"); }
        fall_power (scalar) { values ("0.00896893"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.0122674"); }
        fall_power (scalar) { values ("0.0135793"); }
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
            "0.29348, 0.39868, 0.57763, 1.07455, 1.59207", \
            "0.33784, 0.44331, 0.62243, 1.11908, 1.63672", \
            "0.44094, 0.54643, 0.72569, 1.22257, 1.74001", \
            "0.64788, 0.75438, 0.9338, 1.43026, 1.9479", \
            "0.7603, 0.8687, 1.0482, 1.5449, 2.0621" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.04967, 0.17723, 0.43144, 1.14253, 1.8835", \
            "0.04977, 0.1774, 0.43162, 1.14252, 1.8835", \
            "0.04988, 0.17725, 0.43166, 1.14254, 1.88359", \
            "0.05313, 0.17785, 0.43136, 1.14234, 1.88358", \
            "0.0577, 0.1789, 0.4316, 1.142, 1.8831" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.3973, 0.5477, 0.7304, 1.1676, 1.6098", \
            "0.4176, 0.5679, 0.7507, 1.1878, 1.63", \
            "0.4853, 0.6351, 0.818, 1.2553, 1.6976", \
            "0.7178, 0.8762, 1.0635, 1.5034, 1.946", \
            "0.9058, 1.0836, 1.2761, 1.7199, 2.166" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0968, 0.2085, 0.3977, 0.9428, 1.5265", \
            "0.0968, 0.2086, 0.3978, 0.9428, 1.5266", \
            "0.0967, 0.2086, 0.3978, 0.9428, 1.5266", \
            "0.1153, 0.2208, 0.4065, 0.946, 1.5274", \
            "0.1439, 0.2446, 0.4203, 0.9558, 1.5362" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0207083, 0.020932, 0.0209314, 0.0208155, 0.00815772", \
            "0.0207247, 0.0209589, 0.0209693, 0.0208373, 0.00819711", \
            "0.0209695, 0.021188, 0.0212273, 0.0211119, 0.00884291", \
            "0.0216885, 0.0219283, 0.0220398, 0.0220392, 0.0138563", \
            "0.022836, 0.0230378, 0.0231606, 0.0232612, 0.019749" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0137679, 0.0141028, 0.0143657, 0.0145372, 0.0145872", \
            "0.0136747, 0.0140124, 0.0142841, 0.0144527, 0.014501", \
            "0.0135631, 0.0138712, 0.0141339, 0.0143218, 0.0143856", \
            "0.0136883, 0.013799, 0.0140137, 0.0142607, 0.0143553", \
            "0.0143186, 0.0142352, 0.0143733, 0.0145962, 0.0147056" \
          );
        }
      }
    }
  }

  cell (tgff_neg_1) {
    area               : 32.6592;
    cell_leakage_power : 2056.8;
    leakage_power () { when : "!CLK&!D&!Q"; value : 1798.78; }
    leakage_power () { when : "!CLK&!D&Q"; value : 1935.04; }
    leakage_power () { when : "!CLK&D&!Q"; value : 2501.53; }
    leakage_power () { when : "!CLK&D&Q"; value : 1995.82; }
    leakage_power () { when : "CLK&!D&!Q"; value : 2045.42; }
    leakage_power () { when : "CLK&!D&Q"; value : 1817.34; }
    leakage_power () { when : "CLK&D&!Q"; value : 2615.27; }
    leakage_power () { when : "CLK&D&Q"; value : 1745.23; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.00231444;
      rise_capacitance  : 0.0023174;
      fall_capacitance  : 0.00231148;
      rise_capacitance_range (0.00231069, 0.00231855);
      fall_capacitance_range (0.00215714, 0.0024692);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.215411, 1.1766"); }
        fall_constraint (pulse_2) { values ("0.208553, 1.05654"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("0.00990686, 0.00978195, 0.00963212, 0.0100997, 0.0110803"); }
        fall_power (clock_power_5) { values ("0.0123754, 0.0122631, 0.0121185, 0.0125257, 0.013464"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.0102479, 0.0101315, 0.00998141, 0.0104431, 0.0114304"); }
        fall_power (clock_power_5) { values ("0.0121493, 0.0120264, 0.0118736, 0.012287, 0.0132168"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("0.0185084, 0.0183804, 0.0182555, 0.0190134, 0.0202641"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.0168916, 0.0167553, 0.0165613, 0.0169393, 0.0179861"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00248437;
      rise_capacitance  : 0.00248612;
      fall_capacitance  : 0.00248262;
      rise_capacitance_range (0.00247327, 0.00249803);
      fall_capacitance_range (0.0024608, 0.00249974);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0242625, -0.00961715, -0.0418021, -0.104004, -0.199258, -0.326345, -0.487173", \
            "0.0601045, 0.0251248, -0.00804785, -0.070203, -0.165027, -0.292322, -0.43392", \
            "0.0963598, 0.0594468, 0.0261463, -0.0363261, -0.126094, -0.255096, -0.406851", \
            "0.167807, 0.126829, 0.0922786, 0.0286431, -0.0681784, -0.191482, -0.348268", \
            "0.284989, 0.24875, 0.207281, 0.144116, 0.0394554, -0.0912979, -0.244993", \
            "0.463601, 0.427259, 0.382066, 0.312907, 0.210529, 0.0693929, -0.0947587", \
            "0.703069, 0.674496, 0.640722, 0.579203, 0.45869, 0.317601, 0.137921" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.122736, 0.0891548, 0.065173, 0.0258167, -0.0272773, -0.0917131, -0.161253", \
            "0.154858, 0.124489, 0.0993312, 0.0600248, 0.00739716, -0.0579109, -0.128292", \
            "0.189766, 0.15577, 0.130012, 0.0912807, 0.0389979, -0.0277081, -0.100273", \
            "0.243635, 0.21498, 0.187921, 0.148398, 0.0934337, 0.0256704, -0.0492162", \
            "0.333953, 0.305578, 0.274602, 0.23105, 0.176606, 0.107007, 0.0306164", \
            "0.464203, 0.424287, 0.387706, 0.348401, 0.280597, 0.213389, 0.133952", \
            "0.617756, 0.570037, 0.537513, 0.47716, 0.413056, 0.338337, 0.260367" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0681075, 0.0993933, 0.131549, 0.197815, 0.290515, 0.414368, 0.564575", \
            "0.0264912, 0.0597905, 0.0960594, 0.157879, 0.255402, 0.380487, 0.524297", \
            "-0.00441231, 0.0270176, 0.0595417, 0.122194, 0.217567, 0.345239, 0.497409", \
            "-0.0551664, -0.0242914, 0.00658148, 0.0671894, 0.159024, 0.287595, 0.440676", \
            "-0.124028, -0.0932764, -0.0683203, -0.0152683, 0.0724828, 0.19585, 0.361757", \
            "-0.212464, -0.183788, -0.163576, -0.121263, -0.0457346, 0.0698914, 0.2264", \
            "-0.331004, -0.304054, -0.285264, -0.255512, -0.201149, -0.107943, 0.0383534" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "-0.0535781, -0.0264043, -0.00144456, 0.0357776, 0.0873657, 0.149626, 0.219256", \
            "-0.0851737, -0.0608295, -0.0343936, 0.00315692, 0.0533842, 0.114591, 0.185236", \
            "-0.117578, -0.091771, -0.0652105, -0.0277346, 0.0226305, 0.0855071, 0.158061", \
            "-0.163987, -0.14136, -0.115718, -0.0783066, -0.0276793, 0.0350271, 0.105205", \
            "-0.232446, -0.208218, -0.18574, -0.145201, -0.0995247, -0.0394486, 0.0290825", \
            "-0.320558, -0.297174, -0.275682, -0.236615, -0.187719, -0.127955, -0.0654602", \
            "-0.409311, -0.385029, -0.369417, -0.333655, -0.290346, -0.234603, -0.176728" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("0.00173965"); }
        fall_power (scalar) { values ("0.00338005"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("0.000910858"); }
        fall_power (scalar) { values ("0.00435535"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.0073216"); }
        fall_power (scalar) { values ("0.00941796"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.00662463"); }
        fall_power (scalar) { values ("0.0103879"); }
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
            "0.4222, 0.53178, 0.71123, 1.20815, 1.72555", \
            "0.45698, 0.5665, 0.746, 1.24284, 1.7603", \
            "0.5581, 0.66767, 0.84716, 1.34399, 1.86143", \
            "0.80641, 0.91591, 1.09526, 1.59216, 2.10957", \
            "0.9841, 1.0937, 1.2731, 1.7698, 2.2871" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0397, 0.165, 0.41915, 1.12994, 1.87096", \
            "0.03985, 0.1651, 0.4188, 1.12995, 1.87096", \
            "0.0398, 0.1651, 0.41919, 1.12995, 1.871", \
            "0.03985, 0.16496, 0.41884, 1.12987, 1.87098", \
            "0.0398, 0.1651, 0.4191, 1.1295, 1.8707" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.3378, 0.4347, 0.5878, 1.0103, 1.4501", \
            "0.3727, 0.4696, 0.6226, 1.0451, 1.4849", \
            "0.4738, 0.5707, 0.7237, 1.1463, 1.5861", \
            "0.7275, 0.8247, 0.9779, 1.4005, 1.8403", \
            "0.9121, 1.0094, 1.1625, 1.5852, 2.0253" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0341, 0.135, 0.3359, 0.9028, 1.4934", \
            "0.0342, 0.135, 0.336, 0.9027, 1.4934", \
            "0.0342, 0.135, 0.336, 0.9028, 1.4933", \
            "0.0345, 0.1352, 0.3363, 0.9029, 1.4934", \
            "0.0351, 0.1352, 0.3361, 0.9032, 1.4938" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.023985, 0.0242487, 0.024336, 0.0242105, 0.00952386", \
            "0.0238543, 0.0241193, 0.0242066, 0.0240863, 0.00967565", \
            "0.0237422, 0.0240075, 0.024093, 0.0239859, 0.00992838", \
            "0.0243637, 0.0246331, 0.0247071, 0.0246853, 0.0149448", \
            "0.0255353, 0.025789, 0.0258902, 0.0259079, 0.0213239" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0226052, 0.0229266, 0.023006, 0.023054, 0.023067", \
            "0.0224621, 0.0227864, 0.0228675, 0.0229152, 0.0229254", \
            "0.0221993, 0.0225223, 0.0225976, 0.0226486, 0.0226517", \
            "0.0224873, 0.0227951, 0.0228762, 0.0229262, 0.0229439", \
            "0.0234514, 0.0237506, 0.0238353, 0.0238856, 0.0239064" \
          );
        }
      }
    }
  }
}

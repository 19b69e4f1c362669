/* ====================================================================
   emitcells_typ_1p20V_25C    written by emitcells characterise
   ====================================================================

   Measured with ngspice on the netlists that signoff extract writes,
   with the kit's models at process tt, 1.2 V and 25 C.
   Inputs:
     build/extracted/ltcff_neg_1.spice (signoff extract)
     build/extracted/ulpff_neg_1.spice (signoff extract)
     build/extracted/tgff_neg_1.spice (signoff extract)
     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib, section mos_tt
     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib (sg13g2_dfrbpq_1 indices)
     build/lef/ltcff_neg_1.lef (area)
     cells/ltcff_neg_1.cdl (states held for leakage)
     build/lef/ulpff_neg_1.lef (area)
     cells/ulpff_neg_1.cdl (states held for leakage)
     build/lef/tgff_neg_1.lef (area)
     cells/tgff_neg_1.cdl (states held for leakage)

   Delays run from 50% of the input swing to 50% of the output swing,
   and slews from 20% to 80%. Every input is driven by a straight ramp
   from rail to rail that lasts 1.66667 times the slew. The slew and load
   indices are taken from sg13g2_dfrbpq_1 in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib.
   Setup and hold are taken with Q at 0.001 pF, and hold also at 0.3 pF in
   a cell in which a device takes Q on its gate, the larger margin
   written. Pulse widths are taken at the first and last clock slew of
   setup and hold, and pin capacitance and the energy of D at 0.0186 ns.
   The capacitance of CLK is the mean charge over swing of its edges
   with D and Q held, that of D the mean of its edges in every state of
   CLK and Q, and each range spans every edge measured. Leakage is the
   power that VDD delivers at an operating point of each state.
   ==================================================================== */

library (emitcells_typ_1p20V_25C) {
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
  nom_voltage                   : 1.2;
  nom_temperature               : 25;
  default_operating_conditions  : typ_1p20V_25C;

  operating_conditions (typ_1p20V_25C) {
    process     : 1;
    voltage     : 1.2;
    temperature : 25;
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
    cell_leakage_power : 199.365;
    leakage_power () { when : "!CLK&!D&!Q"; value : 233.882; }
    leakage_power () { when : "!CLK&!D&Q"; value : 228.248; }
    leakage_power () { when : "!CLK&D&!Q"; value : 226.355; }
    leakage_power () { when : "!CLK&D&Q"; value : 141.197; }
    leakage_power () { when : "CLK&!D&!Q"; value : 191.07; }
    leakage_power () { when : "CLK&!D&Q"; value : 186.9; }
    leakage_power () { when : "CLK&D&!Q"; value : 230.385; }
    leakage_power () { when : "CLK&D&Q"; value : 156.879; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.00487933;
      rise_capacitance  : 0.00488455;
      fall_capacitance  : 0.00487411;
      rise_capacitance_range (0.00443458, 0.00589255);
      fall_capacitance_range (0.00442483, 0.00560047);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.143629, 0.864811"); }
        fall_constraint (pulse_2) { values ("0.856192, 0.93083"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00322699, -0.0032699, -0.00328302, -0.00328855, -0.00328955"); }
        fall_power (clock_power_5) { values ("0.00326892, 0.00328467, 0.00328966, 0.00329443, 0.00329467"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.000551923, 0.000273758, 0.000329786, 0.00189475, 0.00449878"); }
        fall_power (clock_power_5) { values ("0.0101472, 0.00989267, 0.00992289, 0.0111721, 0.0136043"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("8.59801e-5, -0.000227369, -0.00037433, 0.000672226, 0.0031158"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00847356, 0.00792528, 0.00765052, 0.00913938, 0.0117946"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00206238;
      rise_capacitance  : 0.00204793;
      fall_capacitance  : 0.00207684;
      rise_capacitance_range (0.00164358, 0.00232355);
      fall_capacitance_range (0.00177222, 0.00232066);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.125774, 0.14512, 0.167996, 0.221135, 0.310105, 0.43211, 0.618614", \
            "0.156304, 0.177369, 0.201341, 0.246731, 0.327776, 0.454821, 0.649684", \
            "0.188039, 0.208133, 0.230597, 0.275268, 0.355662, 0.478326, 0.65869", \
            "0.252276, 0.263896, 0.283005, 0.32649, 0.396991, 0.51347, 0.70104", \
            "0.333582, 0.346384, 0.369924, 0.405637, 0.467736, 0.589886, 0.765793", \
            "0.46634, 0.468418, 0.483089, 0.518695, 0.584916, 0.682915, 0.876944", \
            "0.683426, 0.688427, 0.725761, 0.76666, 0.795058, 0.898055, 1.08542" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.06635, 0.0581852, 0.0529485, 0.0509535, 0.0667811, 0.109793, 0.167886", \
            "0.0946891, 0.086573, 0.0795824, 0.079375, 0.0948029, 0.143034, 0.199533", \
            "0.122496, 0.109285, 0.104935, 0.10328, 0.117972, 0.161978, 0.22744", \
            "0.181539, 0.162961, 0.156554, 0.153864, 0.163547, 0.20436, 0.268993", \
            "0.31081, 0.275249, 0.260188, 0.24518, 0.26107, 0.290561, 0.349989", \
            "0.64519, 0.557225, 0.494764, 0.444102, 0.425493, 0.461086, 0.518203", \
            "1.32933, 1.18463, 1.08073, 0.93815, 0.852404, 0.856323, 0.919246" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.203183, 0.224248, 0.252272, 0.294101, 0.372477, 0.458408, 0.566196", \
            "0.225891, 0.251966, 0.2707, 0.31629, 0.39489, 0.472614, 0.58659", \
            "0.246558, 0.272471, 0.292739, 0.335971, 0.411297, 0.493189, 0.597825", \
            "0.29617, 0.31526, 0.339903, 0.374817, 0.449159, 0.526639, 0.627666", \
            "0.41622, 0.415078, 0.423535, 0.456226, 0.511174, 0.588081, 0.682016", \
            "0.757952, 0.722856, 0.707417, 0.683439, 0.665407, 0.704886, 0.780727", \
            "1.43945, 1.35692, 1.27989, 1.21633, 1.16566, 1.17521, 1.26227" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.0231033, 0.05116, 0.068728, 0.0916264, 0.123096, 0.172293, 0.225849", \
            "0.0200943, 0.0443674, 0.0600484, 0.0842571, 0.116172, 0.157826, 0.219673", \
            "0.0245789, 0.0487769, 0.0635914, 0.0861906, 0.117989, 0.163269, 0.224909", \
            "0.0409396, 0.0640147, 0.0827133, 0.100608, 0.133101, 0.183192, 0.236218", \
            "0.086952, 0.109627, 0.127104, 0.147684, 0.18166, 0.240641, 0.294645", \
            "0.205003, 0.230456, 0.246337, 0.267105, 0.301072, 0.377182, 0.468917", \
            "0.497923, 0.513576, 0.543623, 0.571424, 0.600546, 0.693789, 0.855462" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("-0.00025489"); }
        fall_power (scalar) { values ("0.00155665"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.00136277"); }
        fall_power (scalar) { values ("0.00133454"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.00113393"); }
        fall_power (scalar) { values ("0.00779535"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.000858774"); }
        fall_power (scalar) { values ("0.00781057"); }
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
            "0.1801, 0.2454, 0.3599, 0.6772, 1.0075", \
            "0.2117, 0.2771, 0.3917, 0.7089, 1.0392", \
            "0.276, 0.3414, 0.4562, 0.7735, 1.1038", \
            "0.396, 0.4625, 0.5769, 0.8942, 1.2244", \
            "0.4849, 0.553, 0.6671, 0.9843, 1.3145" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0309, 0.115, 0.2802, 0.7401, 1.2195", \
            "0.031, 0.115, 0.2804, 0.7402, 1.2195", \
            "0.0321, 0.1151, 0.2802, 0.7401, 1.2195", \
            "0.0377, 0.1162, 0.2806, 0.7399, 1.2195", \
            "0.0437, 0.118, 0.2805, 0.7401, 1.2193" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1606, 0.2336, 0.3327, 0.5884, 0.8521", \
            "0.1844, 0.2572, 0.3563, 0.6121, 0.8758", \
            "0.247, 0.3208, 0.4204, 0.6766, 0.9405", \
            "0.3777, 0.4629, 0.5655, 0.823, 1.0876", \
            "0.4671, 0.567, 0.6751, 0.9332, 1.1975" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0457, 0.1096, 0.2267, 0.5638, 0.9188", \
            "0.0457, 0.1096, 0.2267, 0.5638, 0.9188", \
            "0.0493, 0.1113, 0.2272, 0.5639, 0.9189", \
            "0.0749, 0.1288, 0.2372, 0.5686, 0.9221", \
            "0.095, 0.1492, 0.2492, 0.5721, 0.9244" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0199857, 0.020328, 0.0203845, 0.0204937, 0.0199608", \
            "0.0197345, 0.0200876, 0.0201435, 0.0202597, 0.0197341", \
            "0.0200743, 0.0204207, 0.0205157, 0.0206377, 0.0201699", \
            "0.0228485, 0.0231408, 0.0233047, 0.0235023, 0.0233457", \
            "0.0272232, 0.0274551, 0.0275708, 0.0277975, 0.0278274" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0140817, 0.0148733, 0.0152104, 0.0153861, 0.0154343", \
            "0.0139499, 0.0147, 0.015046, 0.0152359, 0.0152884", \
            "0.0138395, 0.0144207, 0.0148133, 0.0150886, 0.0151694", \
            "0.0149026, 0.0149781, 0.0152975, 0.0156473, 0.0157846", \
            "0.0169599, 0.0167082, 0.0169428, 0.0175204, 0.0174892" \
          );
        }
      }
    }
  }

  cell (ulpff_neg_1) {
    area               : 36.288;
    cell_leakage_power : 258.713;
    leakage_power () { when : "!CLK&!D&!Q"; value : 293.714; }
    leakage_power () { when : "!CLK&!D&Q"; value : 258.85; }
    leakage_power () { when : "!CLK&D&!Q"; value : 316.77; }
    leakage_power () { when : "!CLK&D&Q"; value : 211.408; }
    leakage_power () { when : "CLK&!D&!Q"; value : 230.828; }
    leakage_power () { when : "CLK&!D&Q"; value : 232.432; }
    leakage_power () { when : "CLK&D&!Q"; value : 323.626; }
    leakage_power () { when : "CLK&D&Q"; value : 202.076; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.0051256;
      rise_capacitance  : 0.00512828;
      fall_capacitance  : 0.00512292;
      rise_capacitance_range (0.00497423, 0.00668726);
      fall_capacitance_range (0.00495777, 0.00617604);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.251587, 0.978898"); }
        fall_constraint (pulse_2) { values ("0.762627, 1.17706"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00487437, -0.00494715, -0.00498027, -0.00498888, -0.00499215"); }
        fall_power (clock_power_5) { values ("0.0049077, 0.00496165, 0.00497695, 0.00499006, 0.00499527"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("-0.00366096, -0.00367172, -0.0036805, -0.00368752, -0.00370261"); }
        fall_power (clock_power_5) { values ("0.00366262, 0.00368087, 0.00369153, 0.00368756, 0.00368795"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("0.000245156, -0.000249364, -0.00046257, 0.000623416, 0.0032355"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00744499, 0.00703256, 0.00681971, 0.0082628, 0.0110292"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00427586;
      rise_capacitance  : 0.00428747;
      fall_capacitance  : 0.00426424;
      rise_capacitance_range (0.00400154, 0.00464796);
      fall_capacitance_range (0.00403333, 0.00464352);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0964566, 0.120648, 0.146683, 0.199004, 0.282387, 0.395658, 0.568389", \
            "0.126542, 0.153044, 0.177517, 0.222304, 0.297913, 0.416824, 0.57617", \
            "0.156482, 0.180393, 0.203957, 0.248637, 0.32385, 0.439003, 0.58426", \
            "0.211113, 0.228894, 0.250396, 0.287264, 0.360902, 0.471361, 0.624226", \
            "0.278817, 0.295821, 0.31586, 0.343542, 0.410131, 0.525151, 0.684358", \
            "0.375573, 0.385891, 0.396994, 0.438779, 0.48758, 0.60255, 0.757493", \
            "0.52009, 0.521984, 0.534871, 0.565542, 0.61758, 0.727847, 0.903342" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.287619, 0.27362, 0.26925, 0.312937, 0.40789, 0.549929, 0.7467", \
            "0.31777, 0.305118, 0.303601, 0.345187, 0.438611, 0.575391, 0.779862", \
            "0.336212, 0.324866, 0.324859, 0.365941, 0.451264, 0.601781, 0.814316", \
            "0.367194, 0.352568, 0.35068, 0.394369, 0.487622, 0.624981, 0.834491", \
            "0.448191, 0.435669, 0.422345, 0.441084, 0.527383, 0.653397, 0.875053", \
            "0.720799, 0.68588, 0.654149, 0.621917, 0.628906, 0.720301, 0.924193", \
            "1.49916, 1.42096, 1.33321, 1.21693, 1.08397, 1.07324, 1.11817" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.404466, 0.418019, 0.43624, 0.480014, 0.562076, 0.693722, 0.841346", \
            "0.424479, 0.446013, 0.46521, 0.506301, 0.582001, 0.718463, 0.855197", \
            "0.454112, 0.465603, 0.485665, 0.523201, 0.604277, 0.731261, 0.881738", \
            "0.496335, 0.519676, 0.536437, 0.573017, 0.650934, 0.78468, 0.9243", \
            "0.613707, 0.628842, 0.655075, 0.693154, 0.7639, 0.879059, 1.00409", \
            "0.923403, 0.913782, 0.908983, 0.926926, 0.972297, 1.06592, 1.18276", \
            "1.73151, 1.6823, 1.66681, 1.59705, 1.56307, 1.56026, 1.59903" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.00321465, 0.0270536, 0.0458917, 0.0702441, 0.0942142, 0.112157, 0.0975301", \
            "-0.0141157, 0.0143811, 0.0280257, 0.0525046, 0.0783311, 0.0951909, 0.0805498", \
            "-0.0222864, 0.00941491, 0.0280139, 0.0549633, 0.0800187, 0.0948385, 0.0773544", \
            "-0.0318709, 0.00740228, 0.0371192, 0.0682811, 0.0985234, 0.11743, 0.0916827", \
            "-0.0306045, 0.0239138, 0.0599009, 0.103868, 0.136809, 0.161954, 0.13833", \
            "0.0106618, 0.0852399, 0.138447, 0.196588, 0.248586, 0.274733, 0.229432", \
            "0.129376, 0.267705, 0.351084, 0.433846, 0.519201, 0.537649, 0.468047" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("0.000204827"); }
        fall_power (scalar) { values ("0.00524466"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.00034107"); }
        fall_power (scalar) { values ("0.00562392"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.00282261"); }
        fall_power (scalar) { values ("0.0112067"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.0152066"); }
        fall_power (scalar) { values ("0.0167589"); }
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
            "0.18435, 0.25166, 0.36605, 0.68315, 1.01343", \
            "0.22246, 0.28983, 0.40432, 0.72132, 1.05158", \
            "0.29704, 0.36457, 0.47916, 0.79623, 1.12647", \
            "0.40246, 0.47113, 0.58586, 0.90293, 1.23308", \
            "0.4448, 0.5152, 0.6299, 0.9472, 1.2774" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.03176, 0.11454, 0.27934, 0.73908, 1.21846", \
            "0.03178, 0.11457, 0.27929, 0.7392, 1.21859", \
            "0.03242, 0.11459, 0.2791, 0.7392, 1.21854", \
            "0.03588, 0.11527, 0.27927, 0.73896, 1.21837", \
            "0.0399, 0.1163, 0.2794, 0.7389, 1.2182" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.2491, 0.3425, 0.4546, 0.7184, 0.9831", \
            "0.2688, 0.3621, 0.4742, 0.738, 1.0028", \
            "0.3325, 0.4253, 0.5375, 0.8016, 1.0665", \
            "0.5033, 0.6078, 0.7244, 0.9927, 1.2594", \
            "0.6345, 0.7551, 0.8784, 1.1483, 1.4148" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0601, 0.1292, 0.2436, 0.5713, 0.922", \
            "0.0602, 0.1291, 0.2436, 0.5713, 0.922", \
            "0.0604, 0.1293, 0.2437, 0.5713, 0.9219", \
            "0.0819, 0.1449, 0.2541, 0.5782, 0.9269", \
            "0.1012, 0.1659, 0.2672, 0.5826, 0.9302" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0261081, 0.026379, 0.0263545, 0.0264002, 0.025837", \
            "0.0261644, 0.0264438, 0.0264382, 0.0264746, 0.0259192", \
            "0.0266639, 0.0269418, 0.0269714, 0.027012, 0.0264957", \
            "0.0286427, 0.0289008, 0.0290278, 0.0292059, 0.0290139", \
            "0.0318661, 0.0320432, 0.0321506, 0.0323318, 0.0323604" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0173787, 0.0177576, 0.0180892, 0.0183037, 0.0183655", \
            "0.0172368, 0.0175985, 0.017929, 0.0181504, 0.0182112", \
            "0.0171437, 0.0174074, 0.0177326, 0.017995, 0.0180792", \
            "0.0181371, 0.0179894, 0.0181804, 0.0184647, 0.0185946", \
            "0.0201476, 0.0196899, 0.0197565, 0.0199906, 0.0201256" \
          );
        }
      }
    }
  }

  cell (tgff_neg_1) {
    area               : 32.6592;
    cell_leakage_power : 342.967;
    leakage_power () { when : "!CLK&!D&!Q"; value : 323.356; }
    leakage_power () { when : "!CLK&!D&Q"; value : 353.128; }
    leakage_power () { when : "!CLK&D&!Q"; value : 395.812; }
    leakage_power () { when : "!CLK&D&Q"; value : 322.147; }
    leakage_power () { when : "CLK&!D&!Q"; value : 331.429; }
    leakage_power () { when : "CLK&!D&Q"; value : 350.38; }
    leakage_power () { when : "CLK&D&!Q"; value : 375.983; }
    leakage_power () { when : "CLK&D&Q"; value : 291.499; }
    ff (IQ, IQN) {
      clocked_on : "!CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction         : input;
      clock             : true;
      capacitance       : 0.00239421;
      rise_capacitance  : 0.00239506;
      fall_capacitance  : 0.00239336;
      rise_capacitance_range (0.00239188, 0.00239848);
      fall_capacitance_range (0.00223896, 0.00254721);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (pulse_2) { values ("0.12785, 0.853706"); }
        fall_constraint (pulse_2) { values ("0.132175, 0.682965"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("0.0122276, 0.0120415, 0.012069, 0.0136888, 0.0165278"); }
        fall_power (clock_power_5) { values ("0.0154058, 0.0152427, 0.0152751, 0.0169094, 0.0197796"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.0126629, 0.0124887, 0.0125065, 0.0141316, 0.0169703"); }
        fall_power (clock_power_5) { values ("0.0151265, 0.0149513, 0.0149826, 0.0166102, 0.019473"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("0.0228841, 0.0227051, 0.0228755, 0.0249686, 0.0281592"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.0208571, 0.0206481, 0.020574, 0.0222669, 0.0254317"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00256288;
      rise_capacitance  : 0.00256471;
      fall_capacitance  : 0.00256105;
      rise_capacitance_range (0.00255008, 0.00258062);
      fall_capacitance_range (0.0025457, 0.00257692);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0117359, -0.0218276, -0.0501102, -0.0989021, -0.162435, -0.243514, -0.32609", \
            "0.0450122, 0.0119776, -0.0183052, -0.0666261, -0.127577, -0.20821, -0.290987", \
            "0.0768978, 0.0431834, 0.0125641, -0.0362719, -0.100249, -0.177041, -0.266124", \
            "0.136264, 0.0977416, 0.065719, 0.0159873, -0.0516525, -0.130771, -0.218428", \
            "0.219257, 0.180613, 0.149747, 0.0980626, 0.0276135, -0.0577527, -0.148436", \
            "0.336325, 0.307662, 0.268929, 0.219138, 0.145588, 0.0549277, -0.0439245", \
            "0.501638, 0.474152, 0.440147, 0.384212, 0.315302, 0.223514, 0.124998" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "0.0729183, 0.0444977, 0.025795, -0.000844805, -0.0342523, -0.0707614, -0.106906", \
            "0.102272, 0.076852, 0.0580812, 0.030178, -0.00353916, -0.042002, -0.0769275", \
            "0.13158, 0.103688, 0.0830191, 0.0574073, 0.0219387, -0.017873, -0.0527027", \
            "0.176567, 0.144755, 0.12501, 0.0951634, 0.0603558, 0.0210141, -0.0146396", \
            "0.234025, 0.206513, 0.180718, 0.149102, 0.112843, 0.0744968, 0.0377901", \
            "0.310968, 0.274471, 0.251339, 0.214101, 0.183812, 0.136102, 0.103798", \
            "0.408133, 0.369876, 0.334587, 0.29828, 0.257679, 0.216977, 0.177271" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_7x7) {
          values ( \
            "0.0403416, 0.0716031, 0.106586, 0.152062, 0.21894, 0.289912, 0.383991", \
            "0.00720756, 0.0376964, 0.0680748, 0.114647, 0.17715, 0.254604, 0.34934", \
            "-0.0193409, 0.0111769, 0.0403896, 0.0894886, 0.150873, 0.232114, 0.325798", \
            "-0.0556026, -0.0271919, 0.00127168, 0.0463152, 0.109972, 0.190729, 0.27577", \
            "-0.100856, -0.0770859, -0.0541195, -0.0135933, 0.0475748, 0.129069, 0.218641", \
            "-0.164923, -0.141413, -0.126374, -0.0916032, -0.0385337, 0.0387946, 0.131456", \
            "-0.244505, -0.234527, -0.224091, -0.198358, -0.158224, -0.0902507, -0.00143245" \
          );
        }
        fall_constraint (constraint_7x7) {
          values ( \
            "-0.0329543, -0.00814754, 0.0109055, 0.0352268, 0.0648143, 0.101281, 0.135389", \
            "-0.0638232, -0.0387296, -0.0197034, 0.0055235, 0.0374325, 0.072532, 0.103632", \
            "-0.0851989, -0.0638538, -0.0453536, -0.0189044, 0.0121681, 0.0483522, 0.0804197", \
            "-0.119782, -0.0985957, -0.0782269, -0.0549497, -0.0241196, 0.0111017, 0.0430773", \
            "-0.163536, -0.14151, -0.12432, -0.0982696, -0.0677224, -0.0366944, -0.00660896", \
            "-0.217155, -0.190945, -0.172805, -0.151088, -0.123886, -0.0916476, -0.0659701", \
            "-0.259371, -0.240257, -0.219752, -0.205712, -0.180807, -0.154653, -0.13107" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("0.00198653"); }
        fall_power (scalar) { values ("0.00415067"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("0.00097478"); }
        fall_power (scalar) { values ("0.00533355"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.00894026"); }
        fall_power (scalar) { values ("0.0116285"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.00808898"); }
        fall_power (scalar) { values ("0.0128378"); }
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
            "0.26185, 0.33187, 0.44654, 0.76361, 1.09381", \
            "0.29517, 0.36529, 0.47983, 0.79699, 1.12713", \
            "0.37895, 0.44896, 0.56357, 0.88074, 1.2109", \
            "0.54, 0.60999, 0.72455, 1.04159, 1.37175", \
            "0.6424, 0.7124, 0.8271, 1.1442, 1.4743" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.02514, 0.1063, 0.27096, 0.73082, 1.21013", \
            "0.02514, 0.10633, 0.27085, 0.73081, 1.21013", \
            "0.02516, 0.10633, 0.2707, 0.73082, 1.21013", \
            "0.02512, 0.10631, 0.27067, 0.73066, 1.21009", \
            "0.025, 0.1063, 0.2709, 0.7307, 1.2098" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.211, 0.2705, 0.3622, 0.6149, 0.8778", \
            "0.2444, 0.3039, 0.3956, 0.6483, 0.9112", \
            "0.3286, 0.3881, 0.4798, 0.7326, 0.9955", \
            "0.4951, 0.5546, 0.6464, 0.8993, 1.1623", \
            "0.6035, 0.6633, 0.7549, 1.0076, 1.2707" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0211, 0.082, 0.2028, 0.5446, 0.9007", \
            "0.0212, 0.0821, 0.2028, 0.5446, 0.9007", \
            "0.0212, 0.0821, 0.2027, 0.5446, 0.9007", \
            "0.0217, 0.0821, 0.2029, 0.5447, 0.9007", \
            "0.0223, 0.0821, 0.2027, 0.5447, 0.901" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0298978, 0.0302232, 0.030304, 0.0303694, 0.0297357", \
            "0.0297102, 0.0300496, 0.0301099, 0.0301886, 0.0295471", \
            "0.0298879, 0.0302102, 0.030282, 0.0303607, 0.0298107", \
            "0.0319115, 0.0322367, 0.0323192, 0.0323852, 0.0321388", \
            "0.0350993, 0.0354473, 0.0355212, 0.0356112, 0.0355458" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0280514, 0.0284661, 0.0285748, 0.0286299, 0.02865", \
            "0.0278238, 0.0282364, 0.028342, 0.0283991, 0.0284184", \
            "0.0276905, 0.0281057, 0.0282093, 0.0282623, 0.0282895", \
            "0.0293384, 0.0297308, 0.029837, 0.0298997, 0.0299247", \
            "0.0324454, 0.0328237, 0.0329359, 0.0329903, 0.033018" \
          );
        }
      }
    }
  }
}

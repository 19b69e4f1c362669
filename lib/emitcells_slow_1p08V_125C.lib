/* ====================================================================
   emitcells_slow_1p08V_125C    written by emitcells characterise
   ====================================================================

   Measured with ngspice on the netlists that signoff extract writes,
   with the kit's models at process ss, 1.08 V and 125 C.
   Inputs:
     build/extracted/ltcff_neg_1.spice (signoff extract)
     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib, section mos_ss
     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib (sg13g2_dfrbpq_1 indices)
     build/lef/ltcff_neg_1.lef (area)
     cells/ltcff_neg_1.cdl (states held for leakage)

   Delays run from 50% of the input swing to 50% of the output swing,
   and slews from 20% to 80%. Every input is driven by a straight ramp
   from rail to rail that lasts 1.66667 times the slew. The slew and load
   indices are taken from sg13g2_dfrbpq_1 in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib.
   Pulse widths are taken at a clock slew of 0.3294 ns, and pin capacitance
   and the energy of D at 0.0186 ns. The capacitance of CLK is the mean
   charge over swing of its edges with D and Q held, that of D the
   mean of its edges in every state of CLK and Q, and each range spans
   every edge measured. Leakage is the power that VDD delivers at an
   operating point of each state.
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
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
      capacitance       : 0.00523502;
      rise_capacitance  : 0.00523664;
      fall_capacitance  : 0.00523339;
      rise_capacitance_range (0.00468314, 0.0063277);
      fall_capacitance_range (0.00468158, 0.0060881);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (scalar) { values ("0.45453"); }
        fall_constraint (scalar) { values ("1.36709"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00256524, -0.00261142, -0.0026094, -0.00262716, -0.00262928"); }
        fall_power (clock_power_5) { values ("0.00262511, 0.0026356, 0.00263451, 0.00263872, 0.00263845"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.000476553, 0.000231874, 7.41737e-5, 0.000507617, 0.00142577"); }
        fall_power (clock_power_5) { values ("0.00878024, 0.00851771, 0.00838914, 0.00863496, 0.00940266"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("0.000432484, 0.00019208, 1.38779e-6, 0.000161344, 0.000865178"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00696331, 0.00655718, 0.00610437, 0.00635411, 0.00730331"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00225373;
      rise_capacitance  : 0.0022422;
      fall_capacitance  : 0.00226525;
      rise_capacitance_range (0.00183113, 0.00254213);
      fall_capacitance_range (0.00194382, 0.00253239);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.216267, 0.888794", \
            "0.938726, 1.41721" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.104072, 0.173127", \
            "1.2329, 0.874175" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.139355, 0.46745", \
            "1.56288, 1.28145" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0433697, 0.35582", \
            "0.476738, 0.794257" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("-0.000240252"); }
        fall_power (scalar) { values ("0.00129717"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.00104683"); }
        fall_power (scalar) { values ("0.00103724"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.00120151"); }
        fall_power (scalar) { values ("0.00629648"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.000928537"); }
        fall_power (scalar) { values ("0.00634248"); }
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
            "0.3122, 0.4145, 0.5936, 1.0908, 1.6085", \
            "0.3493, 0.4517, 0.631, 1.1283, 1.6459", \
            "0.435, 0.5375, 0.7172, 1.2143, 1.7321", \
            "0.619, 0.7225, 0.9018, 1.3992, 1.9168", \
            "0.7618, 0.8674, 1.0464, 1.5431, 2.0606" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.048, 0.1773, 0.4321, 1.1431, 1.8841", \
            "0.0481, 0.1774, 0.4322, 1.143, 1.884", \
            "0.0485, 0.1773, 0.4322, 1.1429, 1.8841", \
            "0.0543, 0.1784, 0.4323, 1.1431, 1.8842", \
            "0.0623, 0.1802, 0.4328, 1.143, 1.884" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.2512, 0.3692, 0.5324, 0.959, 1.3999", \
            "0.2777, 0.3956, 0.5588, 0.9854, 1.4263", \
            "0.3528, 0.4703, 0.6337, 1.0607, 1.5017", \
            "0.551, 0.6801, 0.847, 1.2759, 1.7166", \
            "0.6875, 0.836, 1.0072, 1.4356, 1.8774" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0708, 0.1763, 0.3709, 0.931, 1.5207", \
            "0.0708, 0.1763, 0.3709, 0.931, 1.5206", \
            "0.0709, 0.1764, 0.3709, 0.931, 1.5206", \
            "0.0984, 0.1925, 0.3802, 0.9345, 1.5218", \
            "0.1314, 0.2182, 0.393, 0.9399, 1.5269" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0166846, 0.0169587, 0.0170296, 0.0169773, 0.00401838", \
            "0.0164036, 0.0166755, 0.0167511, 0.0167032, 0.00372888", \
            "0.016354, 0.0166212, 0.0167199, 0.0166782, 0.00465202", \
            "0.0170758, 0.0173389, 0.0174696, 0.0175355, 0.00971002", \
            "0.0186611, 0.0188784, 0.0190065, 0.0191403, 0.0156499" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0112434, 0.0118222, 0.0120531, 0.0121702, 0.0121991", \
            "0.0111679, 0.0117337, 0.0119684, 0.012089, 0.0121211", \
            "0.0110923, 0.0115829, 0.0118437, 0.0120013, 0.0120436", \
            "0.0111981, 0.0114677, 0.0117343, 0.0119792, 0.0120665", \
            "0.0118289, 0.0118858, 0.0121038, 0.0123656, 0.0124773" \
          );
        }
      }
    }
  }
}

/* ====================================================================
   emitcells_typ_1p20V_25C    written by emitcells characterise
   ====================================================================

   Measured with ngspice on the netlists that signoff extract writes,
   with the kit's models at process tt, 1.2 V and 25 C.
   Inputs:
     build/extracted/ltcff_neg_1.spice (signoff extract)
     $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib, section mos_tt
     $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib (sg13g2_dfrbpq_1 indices)
     build/lef/ltcff_neg_1.lef (area)
     cells/ltcff_neg_1.cdl (states held for leakage)

   Delays run from 50% of the input swing to 50% of the output swing,
   and slews from 20% to 80%. Every input is driven by a straight ramp
   from rail to rail that lasts 1.66667 times the slew. The slew and load
   indices are taken from sg13g2_dfrbpq_1 in $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib.
   Pulse widths are taken at a clock slew of 0.3294 ns, and pin capacitance
   and the energy of D at 0.0186 ns. The capacitance of CLK is the mean
   charge over swing of its edges with D and Q held, that of D the
   mean of its edges in every state of CLK and Q, and each range spans
   every edge measured. Leakage is the power that VDD delivers at an
   operating point of each state.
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
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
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
      capacitance       : 0.00537146;
      rise_capacitance  : 0.00537138;
      fall_capacitance  : 0.00537154;
      rise_capacitance_range (0.00482477, 0.00649321);
      fall_capacitance_range (0.00483123, 0.00625157);
      max_transition    : 2.5074;
      timing () {
        related_pin     : "CLK";
        timing_type     : min_pulse_width;
        rise_constraint (scalar) { values ("0.325617"); }
        fall_constraint (scalar) { values ("0.870962"); }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (clock_power_5) { values ("-0.00330008, -0.00334101, -0.00334627, -0.00335866, -0.00335961"); }
        fall_power (clock_power_5) { values ("0.00334916, 0.00335569, 0.00335566, 0.0033642, 0.00336504"); }
      }
      internal_power () {
        when : "D&Q";
        rise_power (clock_power_5) { values ("0.000360754, 2.71388e-5, 2.91480e-5, 0.00156219, 0.0041566"); }
        fall_power (clock_power_5) { values ("0.0109521, 0.0106278, 0.0106381, 0.0118571, 0.0142734"); }
      }
      internal_power () {
        when : "D&!Q";
        rise_power (clock_power_5) { values ("0.000197348, -0.000127511, -0.00026107, 0.000768586, 0.00319656"); }
        fall_power (scalar) { values ("0"); }
      }
      internal_power () {
        when : "!D&Q";
        rise_power (clock_power_5) { values ("0.00831528, 0.00770587, 0.00737422, 0.00883539, 0.0114738"); }
        fall_power (scalar) { values ("0"); }
      }
    }
    pin (D) {
      direction         : input;
      nextstate_type    : data;
      capacitance       : 0.00232332;
      rise_capacitance  : 0.00231048;
      fall_capacitance  : 0.00233616;
      rise_capacitance_range (0.00187298, 0.00262062);
      fall_capacitance_range (0.00199517, 0.00261651);
      max_transition    : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.134158, 0.629508", \
            "0.734614, 1.09713" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0657189, 0.167058", \
            "1.21738, 0.842021" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          values ( \
            "0.0955711, 0.320362", \
            "1.38239, 1.18489" \
          );
        }
        fall_constraint (constraint_2x2) {
          values ( \
            "0.0270644, 0.250235", \
            "0.528539, 0.866084" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!Q";
        rise_power (scalar) { values ("-0.000366388"); }
        fall_power (scalar) { values ("0.00166714"); }
      }
      internal_power () {
        when : "!CLK&Q";
        rise_power (scalar) { values ("-0.00134331"); }
        fall_power (scalar) { values ("0.00131136"); }
      }
      internal_power () {
        when : "CLK&!Q";
        rise_power (scalar) { values ("0.00124483"); }
        fall_power (scalar) { values ("0.0078981"); }
      }
      internal_power () {
        when : "CLK&Q";
        rise_power (scalar) { values ("0.000943911"); }
        fall_power (scalar) { values ("0.00796215"); }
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
            "0.1959, 0.2613, 0.3758, 0.6932, 1.0235", \
            "0.2257, 0.2912, 0.4058, 0.7231, 1.0534", \
            "0.2888, 0.3544, 0.4691, 0.7865, 1.1169", \
            "0.4092, 0.476, 0.5906, 0.9078, 1.2381", \
            "0.5004, 0.5691, 0.6833, 1.0005, 1.3307" \
          );
        }
        rise_transition (delay_5x5) {
          values ( \
            "0.0309, 0.1144, 0.2795, 0.7395, 1.2188", \
            "0.0309, 0.1145, 0.2796, 0.7395, 1.2188", \
            "0.0319, 0.1144, 0.2795, 0.7395, 1.2188", \
            "0.0377, 0.1156, 0.2799, 0.7394, 1.2188", \
            "0.0436, 0.1175, 0.2802, 0.7396, 1.2187" \
          );
        }
        cell_fall (delay_5x5) {
          values ( \
            "0.1593, 0.2324, 0.3314, 0.5871, 0.8507", \
            "0.1836, 0.2566, 0.3556, 0.6114, 0.875", \
            "0.2467, 0.3208, 0.4203, 0.6764, 0.9401", \
            "0.377, 0.4633, 0.5663, 0.8237, 1.0882", \
            "0.4653, 0.5668, 0.6755, 0.9339, 1.1981" \
          );
        }
        fall_transition (delay_5x5) {
          values ( \
            "0.0446, 0.1087, 0.2256, 0.5626, 0.9176", \
            "0.0445, 0.1086, 0.2256, 0.5626, 0.9177", \
            "0.0481, 0.1103, 0.2262, 0.5627, 0.9177", \
            "0.0729, 0.1278, 0.2362, 0.5673, 0.9208", \
            "0.0928, 0.1481, 0.2482, 0.5708, 0.9231" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_5x5) {
          values ( \
            "0.0209527, 0.0212867, 0.0213296, 0.0214765, 0.0209277", \
            "0.0205586, 0.020882, 0.0209475, 0.0210878, 0.0205422", \
            "0.0207733, 0.0210912, 0.0211799, 0.0213182, 0.0208571", \
            "0.023455, 0.0237272, 0.0238787, 0.0240783, 0.0239149", \
            "0.0278106, 0.0280208, 0.0281288, 0.0283435, 0.0283697" \
          );
        }
        fall_power (power_5x5) {
          values ( \
            "0.0141311, 0.0148583, 0.0151593, 0.0153069, 0.0153441", \
            "0.0140219, 0.0147218, 0.015028, 0.0151901, 0.0152282", \
            "0.0139272, 0.0144717, 0.0148296, 0.0150702, 0.015143", \
            "0.014969, 0.0150404, 0.0153368, 0.0156608, 0.0157817", \
            "0.0170111, 0.0167562, 0.0171923, 0.0173099, 0.0174782" \
          );
        }
      }
    }
  }
}

/*
 * ulvex_hbt_typ_m40C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_typ, -40 C.
 * Written by flow/liberty.tcl from bench/char_cell.tcl: ngspice 45 on the Magic extraction
 * (parasitic R and C) with the kit's HBT models, VEE -3.3 V, VCC 0 V, tail mirror on VBIAS.
 * Every logic signal is a differential pair: P is a logic pin with complementary_pin naming its N
 * side. A delay runs from the input pair's differential zero crossing to the output pair's; a
 * transition is the 20-80 % time of the differential signal. The N output's arcs are the same
 * events as its P output's, with rise and fall exchanged.
 * Power: these cells steer constant tail currents, so the static draw |VEE| x I(VEE) is the
 * cell_leakage_power (mW); internal_power (fJ, on the P output only) is the energy drawn from VEE
 * above that static draw around the output transition, and is close to zero.
 */
library (ulvex_hbt_typ_m40C) {
  technology (cmos) ;
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1mW" ;
  capacitive_load_unit (1, ff) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : -40 ;
  nom_voltage : 3.3 ;
  voltage_map (VCC, 0) ;
  voltage_map (VEE, -3.3) ;
  operating_conditions (hbt_typ_m40C) {
    process : 1 ;
    temperature : -40 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_typ_m40C ;
  default_max_transition : 20 ;
  lu_table_template (ulx_delay) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 20") ;
    index_2 ("2, 10") ;
  }
  lu_table_template (ulx_delay_250f) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 20") ;
    index_2 ("2, 10, 50, 250") ;
  }
  lu_table_template (ulx_cons) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("5, 20") ;
    index_2 ("5, 20") ;
  }
  power_lut_template (ulx_energy) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 20") ;
    index_2 ("2, 10") ;
  }
  power_lut_template (ulx_energy_250f) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 20") ;
    index_2 ("2, 10, 50, 250") ;
  }
  cell (ulx_cml_demux2) {
    area : 4910.88 ;
    cell_leakage_power : 34.3459 ;
    leakage_power () {
      value : 34.3459 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    ff (IQ0_S0, IQ0_S0N) {
      clocked_on : "!CK" ;
      next_state : "D" ;
    }
    ff (IQ0, IQ0N) {
      clocked_on : "CK" ;
      next_state : "IQ0_S0" ;
    }
    ff (IQ1, IQ1N) {
      clocked_on : "CK" ;
      next_state : "D" ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (D) {
      direction : input ;
      complementary_pin : "DN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 23.27 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) {
          values ( \
            "1.50" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "2.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (scalar) {
          values ( \
            "-1.00" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "-1.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) {
          values ( \
            "0.50" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "1.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) {
          values ( \
            "0.00" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "-0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 23.70 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 46.86 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 46.64 ;
      max_transition : 20 ;
    }
    pin (Q0) {
      direction : output ;
      complementary_pin : "Q0N" ;
      function : "IQ0" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "7.27, 7.99", \
            "7.41, 8.32" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.11, 8.83", \
            "9.74, 10.88" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.25, 7.97", \
            "7.37, 8.29" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.04, 8.78", \
            "9.61, 10.77" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.58, 0.46", \
            "-2.16, -2.48" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-4.60, -4.73", \
            "-7.43, -7.81" \
          );
        }
      }
    }
    pin (Q0N) {
      direction : output ;
      function : "IQ0N" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "7.25, 7.97", \
            "7.37, 8.29" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.04, 8.78", \
            "9.61, 10.77" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.27, 7.99", \
            "7.41, 8.32" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.11, 8.83", \
            "9.74, 10.88" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output ;
      complementary_pin : "Q1N" ;
      function : "IQ1" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "6.56, 7.28", \
            "6.35, 7.34" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.97, 6.24", \
            "7.70, 8.88" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.60, 7.32", \
            "6.38, 7.38" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.81, 6.13", \
            "7.47, 8.68" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.60, -4.73", \
            "-7.43, -7.81" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.58, 0.46", \
            "-2.16, -2.48" \
          );
        }
      }
    }
    pin (Q1N) {
      direction : output ;
      function : "IQ1N" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "6.60, 7.32", \
            "6.38, 7.38" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.81, 6.13", \
            "7.47, 8.68" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.56, 7.28", \
            "6.35, 7.34" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.97, 6.24", \
            "7.70, 8.88" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 14.9562 ;
    leakage_power () {
      value : 14.9562 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    ff (IQ, IQN) {
      clocked_on : "!CK" ;
      next_state : "IQN" ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 17.21 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 17.22 ;
      max_transition : 20 ;
    }
    pin (Q) {
      direction : output ;
      complementary_pin : "QN" ;
      function : "IQ" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : falling_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "6.39, 7.14", \
            "7.51, 8.47" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.41, 8.07", \
            "8.84, 10.04" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.58, 7.32", \
            "7.70, 8.65" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.29, 7.97", \
            "8.65, 9.88" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.95, -3.01", \
            "-3.01, -3.07" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.57, -2.62", \
            "-2.67, -2.72" \
          );
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "IQN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : falling_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "6.58, 7.32", \
            "7.70, 8.65" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.29, 7.97", \
            "8.65, 9.88" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.39, 7.14", \
            "7.51, 8.47" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.41, 8.07", \
            "8.84, 10.04" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.9008 ;
    leakage_power () {
      value : 6.9008 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    latch (IQ, IQN) {
      enable : "CK" ;
      data_in : "D" ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (D) {
      direction : input ;
      complementary_pin : "DN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 4.62 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, -1.00", \
            "1.50, 0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.50, -1.00", \
            "2.00, 0.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.00, 1.50", \
            "-1.00, 0.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, 1.50", \
            "-1.50, 0.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.40 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.21 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.30 ;
      max_transition : 20 ;
    }
    pin (Q) {
      direction : output ;
      complementary_pin : "QN" ;
      function : "IQ" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "4.72, 5.43", \
            "4.18, 5.23" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.81, 6.52", \
            "7.45, 8.66" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.70, 5.41", \
            "4.18, 5.23" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.64, 6.42", \
            "7.37, 8.58" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.63, 4.35", \
            "5.06, 6.00" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.10, 6.79", \
            "9.65, 10.48" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.32, 4.05", \
            "3.86, 4.80" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.96, 6.69", \
            "9.64, 10.45" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.61, -2.65", \
            "-2.55, -2.57" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.98, 0.95", \
            "1.06, 1.05" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.39, -2.40", \
            "-2.39, -2.39" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "2.70, 2.69", \
            "2.70, 2.70" \
          );
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "IQN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "4.70, 5.41", \
            "4.18, 5.23" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.64, 6.42", \
            "7.37, 8.58" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.72, 5.43", \
            "4.18, 5.23" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.81, 6.52", \
            "7.45, 8.66" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.32, 4.05", \
            "3.86, 4.80" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.96, 6.69", \
            "9.64, 10.45" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.63, 4.35", \
            "5.06, 6.00" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.10, 6.79", \
            "9.65, 10.48" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 70.8717 ;
    leakage_power () {
      value : 70.8717 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    ff (IQ0_S0, IQ0_S0N) {
      clocked_on : "!CK" ;
      next_state : "D" ;
    }
    ff (IQ0, IQ0N) {
      clocked_on : "CK" ;
      next_state : "IQ0_S0" ;
    }
    ff (IQ1, IQ1N) {
      clocked_on : "CK" ;
      next_state : "D" ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (D) {
      direction : input ;
      complementary_pin : "DN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 24.98 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) {
          values ( \
            "-0.50" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "-0.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (scalar) {
          values ( \
            "1.00" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "1.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) {
          values ( \
            "-2.00" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "-1.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_rising ;
        rise_constraint (scalar) {
          values ( \
            "2.50" \
          );
        }
        fall_constraint (scalar) {
          values ( \
            "1.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 29.74 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 58.95 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 58.63 ;
      max_transition : 20 ;
    }
    pin (Q0) {
      direction : output ;
      complementary_pin : "Q0N" ;
      function : "IQ0" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "9.54, 10.24", \
            "9.62, 10.34" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.07, 8.35", \
            "8.84, 9.82" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.12, 11.01", \
            "10.28, 11.10" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.50, 7.76", \
            "8.61, 9.49" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.13, -5.66", \
            "-14.04, -13.90" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-10.76, -10.28", \
            "-19.33, -19.19" \
          );
        }
      }
    }
    pin (Q0N) {
      direction : output ;
      function : "IQ0N" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "10.12, 11.01", \
            "10.28, 11.10" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.50, 7.76", \
            "8.61, 9.49" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.54, 10.24", \
            "9.62, 10.34" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.07, 8.35", \
            "8.84, 9.82" \
          );
        }
      }
    }
    pin (Q1) {
      direction : output ;
      complementary_pin : "Q1N" ;
      function : "IQ1" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "8.93, 9.63", \
            "9.04, 9.82" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.45, 6.39", \
            "7.61, 8.26" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.46, 10.30", \
            "9.81, 10.64" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.24, 6.09", \
            "7.40, 7.99" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-10.76, -10.28", \
            "-19.33, -19.19" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.13, -5.66", \
            "-14.04, -13.90" \
          );
        }
      }
    }
    pin (Q1N) {
      direction : output ;
      function : "IQ1N" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "9.46, 10.30", \
            "9.81, 10.64" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.24, 6.09", \
            "7.40, 7.99" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.93, 9.63", \
            "9.04, 9.82" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.45, 6.39", \
            "7.61, 8.26" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 30.1308 ;
    leakage_power () {
      value : 30.1308 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    ff (IQ, IQN) {
      clocked_on : "!CK" ;
      next_state : "IQN" ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.04 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.47 ;
      max_transition : 20 ;
    }
    pin (Q) {
      direction : output ;
      complementary_pin : "QN" ;
      function : "IQ" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : falling_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "7.49, 8.18", \
            "7.98, 8.71" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.93, 7.36", \
            "7.69, 8.56" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.58, 9.53", \
            "9.41, 10.27" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.99, 7.37", \
            "7.68, 8.48" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "3.58, 3.56", \
            "3.51, 3.50" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-9.07, -9.05", \
            "-9.37, -9.40" \
          );
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "IQN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : falling_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "8.58, 9.53", \
            "9.41, 10.27" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.99, 7.37", \
            "7.68, 8.48" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.49, 8.18", \
            "7.98, 8.71" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.93, 7.36", \
            "7.69, 8.56" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 14.3059 ;
    leakage_power () {
      value : 14.3059 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    latch (IQ, IQN) {
      enable : "CK" ;
      data_in : "D" ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (D) {
      direction : input ;
      complementary_pin : "DN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 4.81 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-1.00, -2.00", \
            "0.00, -1.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, -1.50", \
            "1.50, 0.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "1.50, 2.50", \
            "0.50, 1.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.50, 2.00", \
            "-1.00, 0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.94 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.82 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.40 ;
      max_transition : 20 ;
    }
    pin (Q) {
      direction : output ;
      complementary_pin : "QN" ;
      function : "IQ" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "6.02, 6.65", \
            "5.32, 6.03" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.72, 5.58", \
            "6.76, 7.36" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.60, 7.42", \
            "6.31, 7.10" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.37, 5.19", \
            "6.85, 7.34" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.37, 4.97", \
            "5.55, 6.19" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.78, 5.45", \
            "11.26, 11.39" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.43, 5.19", \
            "4.42, 5.07" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.49, 5.11", \
            "11.24, 11.36" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.65, -2.66", \
            "-2.53, -2.53" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.63, -0.64", \
            "-0.51, -0.52" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.72, -4.72", \
            "-4.75, -4.75" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "5.02, 5.02", \
            "5.05, 5.05" \
          );
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "IQN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 10 ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (ulx_delay) {
          values ( \
            "6.60, 7.42", \
            "6.31, 7.10" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.37, 5.19", \
            "6.85, 7.34" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.02, 6.65", \
            "5.32, 6.03" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.72, 5.58", \
            "6.76, 7.36" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.43, 5.19", \
            "4.42, 5.07" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.49, 5.11", \
            "11.24, 11.36" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.37, 4.97", \
            "5.55, 6.19" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.78, 5.45", \
            "11.26, 11.39" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_1) {
    area : 617.76 ;
    cell_leakage_power : 13.3370 ;
    leakage_power () {
      value : 13.3370 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (D) {
      direction : input ;
      complementary_pin : "DN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.81 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.17 ;
      max_transition : 20 ;
    }
    pin (Q) {
      direction : output ;
      complementary_pin : "QN" ;
      function : "D" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 250 ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay_250f) {
          values ( \
            "0.50, 0.77, 2.31, 8.94", \
            "0.33, 0.60, 1.97, 9.34" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 5.69, 21.29", \
            "20.00, 20.00, 20.00, 24.15" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.61, 0.88, 2.45, 9.52", \
            "0.80, 1.07, 2.44, 9.97" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 5.64, 21.22", \
            "20.00, 20.00, 20.01, 24.20" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.50, -0.50, -0.49, -0.44", \
            "-0.50, -0.50, -0.49, -0.48" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.48, 0.48, 0.50, 0.57", \
            "0.48, 0.49, 0.49, 0.52" \
          );
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "!D" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 250 ;
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay_250f) {
          values ( \
            "0.61, 0.88, 2.45, 9.52", \
            "0.80, 1.07, 2.44, 9.97" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 5.64, 21.22", \
            "20.00, 20.00, 20.01, 24.20" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.50, 0.77, 2.31, 8.94", \
            "0.33, 0.60, 1.97, 9.34" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 5.69, 21.29", \
            "20.00, 20.00, 20.00, 24.15" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_2) {
    area : 848.64 ;
    cell_leakage_power : 26.1961 ;
    leakage_power () {
      value : 26.1961 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (D) {
      direction : input ;
      complementary_pin : "DN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 10.64 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 9.53 ;
      max_transition : 20 ;
    }
    pin (Q) {
      direction : output ;
      complementary_pin : "QN" ;
      function : "D" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 250 ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay_250f) {
          values ( \
            "0.62, 0.77, 1.63, 5.43", \
            "0.45, 0.60, 1.34, 5.24" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 4.98, 10.63", \
            "20.00, 20.00, 20.00, 20.47" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.73, 0.88, 1.74, 5.81", \
            "0.91, 1.06, 1.80, 5.72" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 4.95, 10.33", \
            "20.00, 20.00, 20.01, 20.48" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.60, -0.60, -0.59, -0.51", \
            "-0.60, -0.60, -0.57, -0.57" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.51, 0.51, 0.52, 0.64", \
            "0.54, 0.54, 0.54, 0.54" \
          );
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "!D" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 250 ;
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay_250f) {
          values ( \
            "0.73, 0.88, 1.74, 5.81", \
            "0.91, 1.06, 1.80, 5.72" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 4.95, 10.33", \
            "20.00, 20.00, 20.01, 20.48" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.62, 0.77, 1.63, 5.43", \
            "0.45, 0.60, 1.34, 5.24" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 4.98, 10.63", \
            "20.00, 20.00, 20.00, 20.47" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_4) {
    area : 1310.40 ;
    cell_leakage_power : 50.4716 ;
    leakage_power () {
      value : 50.4716 ;
    }
    pg_pin (VCC) {
      pg_type : primary_power ;
      voltage_name : VCC ;
    }
    pg_pin (VEE) {
      pg_type : primary_ground ;
      voltage_name : VEE ;
    }
    pin (VBIAS) {
      direction : input ;
      is_analog : true ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
    }
    pin (D) {
      direction : input ;
      complementary_pin : "DN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.32 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 18.30 ;
      max_transition : 20 ;
    }
    pin (Q) {
      direction : output ;
      complementary_pin : "QN" ;
      function : "D" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 250 ;
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay_250f) {
          values ( \
            "1.06, 1.16, 1.72, 4.23", \
            "0.90, 0.99, 1.45, 3.78" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.95, 4.88, 6.71", \
            "19.99, 19.99, 19.98, 19.86" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.16, 1.26, 1.82, 4.44", \
            "1.29, 1.38, 1.84, 4.17" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.95, 4.87, 6.72", \
            "20.00, 20.00, 20.00, 19.87" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.22, -0.22, -0.21, -0.16", \
            "-0.13, -0.13, -0.13, -0.13" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "-0.09, -0.09, -0.08, -0.00", \
            "-0.01, -0.00, -0.01, -0.01" \
          );
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "!D" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      max_capacitance : 250 ;
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay_250f) {
          values ( \
            "1.16, 1.26, 1.82, 4.44", \
            "1.29, 1.38, 1.84, 4.17" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.95, 4.87, 6.72", \
            "20.00, 20.00, 20.00, 19.87" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.06, 1.16, 1.72, 4.23", \
            "0.90, 0.99, 1.45, 3.78" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.95, 4.88, 6.71", \
            "19.99, 19.99, 19.98, 19.86" \
          );
        }
      }
    }
  }
}

/*
 * ulvex_hbt_wcs_150C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_wcs, 150 C (reported only: outside the checked -40..125 C range).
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
library (ulvex_hbt_wcs_150C) {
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
  nom_temperature : 150 ;
  nom_voltage : 3.3 ;
  voltage_map (VCC, 0) ;
  voltage_map (VEE, -3.3) ;
  operating_conditions (hbt_wcs_150C) {
    process : 1 ;
    temperature : 150 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_wcs_150C ;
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
    cell_leakage_power : 33.6592 ;
    leakage_power () {
      value : 33.6592 ;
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
      capacitance : 24.75 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) {
          values ( \
            "1.00" \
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
            "-0.50" \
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
            "0.50" \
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
            "0.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 25.18 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 54.06 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 53.85 ;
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
            "9.62, 10.39", \
            "9.56, 10.54" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.49, 9.88", \
            "12.21, 13.14" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.59, 10.38", \
            "9.50, 10.49" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.48, 9.90", \
            "12.20, 13.15" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.16, 0.02", \
            "-3.97, -4.43" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-4.65, -4.80", \
            "-9.10, -9.62" \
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
            "9.59, 10.38", \
            "9.50, 10.49" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.48, 9.90", \
            "12.20, 13.15" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.62, 10.39", \
            "9.56, 10.54" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.49, 9.88", \
            "12.21, 13.14" \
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
            "8.80, 9.61", \
            "8.26, 9.36" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.66, 7.82", \
            "10.31, 11.43" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.84, 9.67", \
            "8.30, 9.40" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.64, 7.84", \
            "10.22, 11.34" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.65, -4.80", \
            "-9.10, -9.62" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.16, 0.02", \
            "-3.97, -4.43" \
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
            "8.84, 9.67", \
            "8.30, 9.40" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.64, 7.84", \
            "10.22, 11.34" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.80, 9.61", \
            "8.26, 9.36" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.66, 7.82", \
            "10.31, 11.43" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.2290 ;
    leakage_power () {
      value : 15.2290 ;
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
      capacitance : 20.60 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.62 ;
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
            "8.75, 9.55", \
            "9.40, 10.43" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.91, 9.38", \
            "11.34, 12.45" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.82, 9.62", \
            "9.53, 10.55" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.80, 9.30", \
            "11.41, 12.52" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-3.44, -3.45", \
            "-3.40, -3.43" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.85, -1.86", \
            "-1.88, -1.91" \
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
            "8.82, 9.62", \
            "9.53, 10.55" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.80, 9.30", \
            "11.41, 12.52" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.75, 9.55", \
            "9.40, 10.43" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.91, 9.38", \
            "11.34, 12.45" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.9246 ;
    leakage_power () {
      value : 6.9246 ;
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
      capacitance : 5.37 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.00, -1.50", \
            "1.00, -0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.50, -1.50", \
            "1.50, 0.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, 2.00", \
            "-0.50, 1.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, 2.00", \
            "-1.00, 0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.14 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.67 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.76 ;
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
            "6.54, 7.31", \
            "5.74, 6.87" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.92, 7.44", \
            "9.71, 10.86" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.54, 7.32", \
            "5.76, 6.89" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.76, 7.31", \
            "9.63, 10.77" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.56, 5.30", \
            "5.97, 6.97" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.02, 7.55", \
            "12.92, 13.62" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.32, 5.04", \
            "4.97, 5.97" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.94, 7.48", \
            "12.97, 13.66" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.16, -2.19", \
            "-2.14, -2.16" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "1.24, 1.23", \
            "1.32, 1.31" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.37, -2.37", \
            "-2.36, -2.36" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "2.61, 2.61", \
            "2.63, 2.64" \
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
            "6.54, 7.32", \
            "5.76, 6.89" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.76, 7.31", \
            "9.63, 10.77" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.54, 7.31", \
            "5.74, 6.87" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.92, 7.44", \
            "9.71, 10.86" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.32, 5.04", \
            "4.97, 5.97" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.94, 7.48", \
            "12.97, 13.66" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.56, 5.30", \
            "5.97, 6.97" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.02, 7.55", \
            "12.92, 13.62" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 69.1118 ;
    leakage_power () {
      value : 69.1118 ;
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
      capacitance : 25.70 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (scalar) {
          values ( \
            "-1.00" \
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
            "1.50" \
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
            "-2.50" \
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
            "3.00" \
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
      capacitance : 30.41 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 64.91 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 64.62 ;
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
            "12.49, 13.30", \
            "12.32, 13.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.87, 10.06", \
            "11.96, 12.85" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "13.49, 14.49", \
            "13.65, 14.66" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.54, 9.69", \
            "12.02, 12.84" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-5.66, -5.28", \
            "-14.62, -14.67" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-11.48, -11.08", \
            "-22.04, -22.18" \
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
            "13.49, 14.49", \
            "13.65, 14.66" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.54, 9.69", \
            "12.02, 12.84" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "12.49, 13.30", \
            "12.32, 13.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.87, 10.06", \
            "11.96, 12.85" \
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
            "11.81, 12.69", \
            "11.53, 12.52" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.52, 8.48", \
            "10.68, 11.62" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "12.58, 13.61", \
            "12.69, 13.74" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.40, 8.25", \
            "10.69, 11.50" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-11.48, -11.08", \
            "-22.04, -22.18" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-5.66, -5.28", \
            "-14.62, -14.67" \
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
            "12.58, 13.61", \
            "12.69, 13.74" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.40, 8.25", \
            "10.69, 11.50" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.81, 12.69", \
            "11.53, 12.52" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.52, 8.48", \
            "10.68, 11.62" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 31.0535 ;
    leakage_power () {
      value : 31.0535 ;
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
      capacitance : 23.55 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 23.00 ;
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
            "10.34, 11.17", \
            "10.20, 11.12" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.45, 8.84", \
            "10.61, 11.53" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.43, 12.51", \
            "11.76, 12.77" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.62, 8.93", \
            "11.07, 11.85" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "3.23, 3.23", \
            "3.25, 3.26" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.97, -7.97", \
            "-8.29, -8.31" \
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
            "11.43, 12.51", \
            "11.76, 12.77" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.62, 8.93", \
            "11.07, 11.85" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.34, 11.17", \
            "10.20, 11.12" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.45, 8.84", \
            "10.61, 11.53" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 14.6011 ;
    leakage_power () {
      value : 14.6011 ;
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
      capacitance : 5.15 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-1.50, -3.50", \
            "-1.50, -2.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "-0.50, -2.00", \
            "1.00, -0.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "2.00, 4.00", \
            "2.00, 3.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "1.00, 2.50", \
            "-0.50, 1.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.25 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 9.14 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 9.68 ;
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
            "8.26, 9.04", \
            "7.18, 8.10" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.04, 6.97", \
            "9.31, 10.03" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.09, 10.06", \
            "8.74, 9.75" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.69, 6.56", \
            "9.41, 10.03" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "5.49, 6.23", \
            "6.29, 7.10" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.97, 6.71", \
            "14.56, 14.74" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.85, 6.76", \
            "6.31, 7.14" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.61, 6.32", \
            "14.50, 14.65" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.30, -2.31", \
            "-2.22, -2.24" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.48, -0.48", \
            "-0.32, -0.32" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.61, -4.61", \
            "-4.64, -4.64" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "4.96, 4.97", \
            "5.01, 5.02" \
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
            "9.09, 10.06", \
            "8.74, 9.75" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.69, 6.56", \
            "9.41, 10.03" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.26, 9.04", \
            "7.18, 8.10" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.04, 6.97", \
            "9.31, 10.03" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "5.85, 6.76", \
            "6.31, 7.14" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.61, 6.32", \
            "14.50, 14.65" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.49, 6.23", \
            "6.29, 7.10" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.97, 6.71", \
            "14.56, 14.74" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_1) {
    area : 617.76 ;
    cell_leakage_power : 13.5009 ;
    leakage_power () {
      value : 13.5009 ;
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
      capacitance : 6.52 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.88 ;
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
            "0.73, 1.13, 3.02, 10.77", \
            "0.55, 0.91, 2.79, 11.84" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.99, 6.18, 23.06", \
            "20.00, 20.01, 20.02, 26.51" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.85, 1.25, 3.21, 11.49", \
            "1.06, 1.43, 3.31, 12.56" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.98, 6.13, 22.90", \
            "20.01, 20.01, 20.03, 26.48" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.55, -0.55, -0.54, -0.49", \
            "-0.55, -0.55, -0.55, -0.52" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.53, 0.53, 0.54, 0.61", \
            "0.53, 0.53, 0.53, 0.57" \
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
            "0.85, 1.25, 3.21, 11.49", \
            "1.06, 1.43, 3.31, 12.56" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.98, 6.13, 22.90", \
            "20.01, 20.01, 20.03, 26.48" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.73, 1.13, 3.02, 10.77", \
            "0.55, 0.91, 2.79, 11.84" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.99, 6.18, 23.06", \
            "20.00, 20.01, 20.02, 26.51" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_2) {
    area : 848.64 ;
    cell_leakage_power : 26.2700 ;
    leakage_power () {
      value : 26.2700 ;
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
      capacitance : 12.06 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 10.96 ;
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
            "0.87, 1.10, 2.24, 6.68", \
            "0.67, 0.87, 1.87, 7.05" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 5.19, 11.73", \
            "20.00, 20.00, 19.94, 21.03" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.00, 1.22, 2.39, 7.16", \
            "1.19, 1.39, 2.39, 7.61" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.93, 5.16, 11.47", \
            "20.01, 20.01, 19.96, 21.02" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.72, -0.72, -0.72, -0.64", \
            "-0.72, -0.72, -0.72, -0.70" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.64, 0.64, 0.65, 0.76", \
            "0.64, 0.64, 0.65, 0.68" \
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
            "1.00, 1.22, 2.39, 7.16", \
            "1.19, 1.39, 2.39, 7.61" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.93, 5.16, 11.47", \
            "20.01, 20.01, 19.96, 21.02" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.87, 1.10, 2.24, 6.68", \
            "0.67, 0.87, 1.87, 7.05" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 5.19, 11.73", \
            "20.00, 20.00, 19.94, 21.03" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_4) {
    area : 1310.40 ;
    cell_leakage_power : 49.7327 ;
    leakage_power () {
      value : 49.7327 ;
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
      capacitance : 23.22 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 21.22 ;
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
            "1.40, 1.55, 2.31, 5.30", \
            "1.16, 1.28, 1.88, 5.02" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.04, 5.00, 5.06, 7.68", \
            "19.97, 19.97, 19.89, 19.86" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.51, 1.66, 2.43, 5.58", \
            "1.65, 1.77, 2.37, 5.49" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.04, 5.00, 5.05, 7.73", \
            "19.99, 19.98, 19.91, 19.86" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.52, -0.52, -0.57, -0.51", \
            "-0.55, -0.53, -0.50, -0.47" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.33, 0.33, 0.31, 0.39", \
            "0.32, 0.34, 0.38, 0.42" \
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
            "1.51, 1.66, 2.43, 5.58", \
            "1.65, 1.77, 2.37, 5.49" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.04, 5.00, 5.05, 7.73", \
            "19.99, 19.98, 19.91, 19.86" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.40, 1.55, 2.31, 5.30", \
            "1.16, 1.28, 1.88, 5.02" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.04, 5.00, 5.06, 7.68", \
            "19.97, 19.97, 19.89, 19.86" \
          );
        }
      }
    }
  }
}

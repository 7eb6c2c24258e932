/*
 * ulvex_hbt_wcs_27C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_wcs, 27 C.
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
library (ulvex_hbt_wcs_27C) {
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
  nom_temperature : 27 ;
  nom_voltage : 3.3 ;
  voltage_map (VCC, 0) ;
  voltage_map (VEE, -3.3) ;
  operating_conditions (hbt_wcs_27C) {
    process : 1 ;
    temperature : 27 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_wcs_27C ;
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
    cell_leakage_power : 33.9913 ;
    leakage_power () {
      value : 33.9913 ;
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
      capacitance : 24.30 ;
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
            "1.50" \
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
            "-1.00" \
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
      capacitance : 24.73 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 49.25 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 49.04 ;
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
            "8.57, 9.31", \
            "8.75, 9.69" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.71, 9.27", \
            "11.01, 12.04" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.52, 9.27", \
            "8.69, 9.64" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.61, 9.19", \
            "10.90, 11.94" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.16, -0.28", \
            "-3.60, -4.02" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-5.49, -5.63", \
            "-9.25, -9.74" \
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
            "8.52, 9.27", \
            "8.69, 9.64" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.61, 9.19", \
            "10.90, 11.94" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.57, 9.31", \
            "8.75, 9.69" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.71, 9.27", \
            "11.01, 12.04" \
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
            "7.87, 8.62", \
            "7.66, 8.69" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.78, 6.95", \
            "9.00, 10.15" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.84, 8.60", \
            "7.64, 8.67" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.63, 6.84", \
            "8.90, 10.06" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-5.49, -5.63", \
            "-9.25, -9.74" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.16, -0.28", \
            "-3.60, -4.02" \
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
            "7.84, 8.60", \
            "7.64, 8.67" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.63, 6.84", \
            "8.90, 10.06" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.87, 8.62", \
            "7.66, 8.69" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.78, 6.95", \
            "9.00, 10.15" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.1245 ;
    leakage_power () {
      value : 15.1245 ;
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
      capacitance : 18.26 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 18.27 ;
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
            "7.62, 8.38", \
            "8.58, 9.58" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.15, 8.71", \
            "10.22, 11.36" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.74, 8.50", \
            "8.71, 9.70" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.02, 8.62", \
            "10.15, 11.31" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-3.16, -3.20", \
            "-3.19, -3.25" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.18, -2.21", \
            "-2.27, -2.32" \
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
            "7.74, 8.50", \
            "8.71, 9.70" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.02, 8.62", \
            "10.15, 11.31" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.62, 8.38", \
            "8.58, 9.58" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.15, 8.71", \
            "10.22, 11.36" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.9010 ;
    leakage_power () {
      value : 6.9010 ;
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
      capacitance : 5.14 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, -1.00", \
            "1.50, 0.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.50, -1.00", \
            "1.50, 0.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.00, 1.50", \
            "-1.00, 0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, 1.50", \
            "-1.00, 0.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.91 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.67 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.77 ;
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
            "5.73, 6.46", \
            "5.13, 6.21" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.39, 7.02", \
            "8.69, 9.86" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.72, 6.46", \
            "5.13, 6.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.22, 6.89", \
            "8.60, 9.77" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.15, 4.86", \
            "5.62, 6.59" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.63, 7.24", \
            "11.42, 12.15" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.87, 4.59", \
            "4.49, 5.46" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.49, 7.14", \
            "11.41, 12.14" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.51, -2.54", \
            "-2.44, -2.46" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "1.05, 1.03", \
            "1.16, 1.15" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.34, -2.34", \
            "-2.34, -2.34" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "2.72, 2.72", \
            "2.73, 2.74" \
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
            "5.72, 6.46", \
            "5.13, 6.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.22, 6.89", \
            "8.60, 9.77" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.73, 6.46", \
            "5.13, 6.21" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.39, 7.02", \
            "8.69, 9.86" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.87, 4.59", \
            "4.49, 5.46" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.49, 7.14", \
            "11.41, 12.14" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.15, 4.86", \
            "5.62, 6.59" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.63, 7.24", \
            "11.42, 12.15" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 70.4212 ;
    leakage_power () {
      value : 70.4212 ;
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
      capacitance : 25.87 ;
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
      capacitance : 30.62 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 61.28 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 60.97 ;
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
            "11.12, 11.86", \
            "11.09, 11.89" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.85, 9.05", \
            "10.53, 11.49" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.97, 12.90", \
            "12.21, 13.11" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.40, 8.56", \
            "10.37, 11.27" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-5.27, -4.87", \
            "-14.10, -14.25" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-11.36, -10.96", \
            "-21.34, -21.58" \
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
            "11.97, 12.90", \
            "12.21, 13.11" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.40, 8.56", \
            "10.37, 11.27" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.12, 11.86", \
            "11.09, 11.89" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.85, 9.05", \
            "10.53, 11.49" \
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
            "10.55, 11.33", \
            "10.54, 11.41" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.48, 7.36", \
            "9.09, 9.91" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.16, 12.07", \
            "11.46, 12.39" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.22, 7.02", \
            "9.10, 9.79" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-11.36, -10.96", \
            "-21.34, -21.58" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-5.27, -4.87", \
            "-14.10, -14.25" \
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
            "11.16, 12.07", \
            "11.46, 12.39" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.22, 7.02", \
            "9.10, 9.79" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.55, 11.33", \
            "10.54, 11.41" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.48, 7.36", \
            "9.09, 9.91" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 30.8022 ;
    leakage_power () {
      value : 30.8022 ;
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
      capacitance : 21.09 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.53 ;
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
            "9.08, 9.85", \
            "9.34, 10.16" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.73, 8.13", \
            "9.29, 10.16" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.18, 11.20", \
            "10.81, 11.73" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.80, 8.14", \
            "9.44, 10.20" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "3.39, 3.38", \
            "3.33, 3.31" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-8.81, -8.79", \
            "-9.22, -9.25" \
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
            "10.18, 11.20", \
            "10.81, 11.73" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.80, 8.14", \
            "9.44, 10.20" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.08, 9.85", \
            "9.34, 10.16" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.73, 8.13", \
            "9.29, 10.16" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 14.5052 ;
    leakage_power () {
      value : 14.5052 ;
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
      capacitance : 5.25 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-1.00, -2.50", \
            "-0.50, -1.50" \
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
            "1.50, 3.00", \
            "1.00, 2.00" \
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
      capacitance : 7.38 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.28 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.85 ;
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
            "7.33, 8.04", \
            "6.52, 7.34" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.46, 6.32", \
            "8.13, 8.79" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.03, 8.92", \
            "7.78, 8.67" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.10, 5.91", \
            "8.24, 8.77" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "5.06, 5.73", \
            "6.08, 6.81" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.44, 6.15", \
            "13.04, 13.20" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.28, 6.11", \
            "5.51, 6.26" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.11, 5.77", \
            "13.01, 13.15" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.61, -2.62", \
            "-2.47, -2.48" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.61, -0.61", \
            "-0.45, -0.45" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.71, -4.71", \
            "-4.74, -4.74" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "5.13, 5.13", \
            "5.16, 5.17" \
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
            "8.03, 8.92", \
            "7.78, 8.67" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.10, 5.91", \
            "8.24, 8.77" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.33, 8.04", \
            "6.52, 7.34" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.46, 6.32", \
            "8.13, 8.79" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "5.28, 6.11", \
            "5.51, 6.26" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.11, 5.77", \
            "13.01, 13.15" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.06, 5.73", \
            "6.08, 6.81" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.44, 6.15", \
            "13.04, 13.20" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_1) {
    area : 617.76 ;
    cell_leakage_power : 13.3854 ;
    leakage_power () {
      value : 13.3854 ;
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
      capacitance : 6.24 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.60 ;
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
            "0.62, 0.97, 2.71, 10.10", \
            "0.46, 0.78, 2.42, 10.73" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 5.92, 22.13", \
            "20.00, 20.01, 20.01, 25.27" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.74, 1.08, 2.87, 10.73", \
            "0.94, 1.26, 2.90, 11.39" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 5.87, 22.02", \
            "20.01, 20.01, 20.01, 25.28" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.53, -0.53, -0.52, -0.47", \
            "-0.53, -0.53, -0.52, -0.51" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.51, 0.51, 0.52, 0.59", \
            "0.51, 0.51, 0.52, 0.55" \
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
            "0.74, 1.08, 2.87, 10.73", \
            "0.94, 1.26, 2.90, 11.39" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 5.87, 22.02", \
            "20.01, 20.01, 20.01, 25.28" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.62, 0.97, 2.71, 10.10", \
            "0.46, 0.78, 2.42, 10.73" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 5.92, 22.13", \
            "20.00, 20.01, 20.01, 25.27" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_2) {
    area : 848.64 ;
    cell_leakage_power : 26.1891 ;
    leakage_power () {
      value : 26.1891 ;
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
      capacitance : 11.50 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 10.39 ;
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
            "0.76, 0.95, 1.97, 6.13", \
            "0.58, 0.76, 1.64, 6.22" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.93, 5.06, 11.17", \
            "20.00, 20.00, 19.98, 20.71" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.88, 1.06, 2.10, 6.55", \
            "1.06, 1.24, 2.12, 6.72" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.93, 5.03, 10.90", \
            "20.01, 20.01, 19.99, 20.71" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.68, -0.68, -0.67, -0.60", \
            "-0.68, -0.68, -0.64, -0.64" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.60, 0.60, 0.61, 0.71", \
            "0.62, 0.64, 0.64, 0.65" \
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
            "0.88, 1.06, 2.10, 6.55", \
            "1.06, 1.24, 2.12, 6.72" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.93, 5.03, 10.90", \
            "20.01, 20.01, 19.99, 20.71" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.76, 0.95, 1.97, 6.13", \
            "0.58, 0.76, 1.64, 6.22" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.93, 5.06, 11.17", \
            "20.00, 20.00, 19.98, 20.71" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_4) {
    area : 1310.40 ;
    cell_leakage_power : 50.0967 ;
    leakage_power () {
      value : 50.0967 ;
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
      capacitance : 22.08 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.07 ;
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
            "1.26, 1.38, 2.05, 4.81", \
            "1.07, 1.17, 1.70, 4.44" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.98, 4.95, 7.17", \
            "19.99, 19.98, 19.94, 19.83" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.36, 1.48, 2.15, 5.04", \
            "1.48, 1.59, 2.12, 4.85" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.97, 4.94, 7.21", \
            "20.00, 20.00, 19.96, 19.84" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.46, -0.44, -0.46, -0.42", \
            "-0.35, -0.34, -0.33, -0.35" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.23, 0.25, 0.23, 0.29", \
            "0.35, 0.36, 0.35, 0.34" \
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
            "1.36, 1.48, 2.15, 5.04", \
            "1.48, 1.59, 2.12, 4.85" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.97, 4.94, 7.21", \
            "20.00, 20.00, 19.96, 19.84" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.26, 1.38, 2.05, 4.81", \
            "1.07, 1.17, 1.70, 4.44" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.98, 4.95, 7.17", \
            "19.99, 19.98, 19.94, 19.83" \
          );
        }
      }
    }
  }
}

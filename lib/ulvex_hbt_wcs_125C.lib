/*
 * ulvex_hbt_wcs_125C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_wcs, 125 C.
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
library (ulvex_hbt_wcs_125C) {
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
  nom_temperature : 125 ;
  nom_voltage : 3.3 ;
  voltage_map (VCC, 0) ;
  voltage_map (VEE, -3.3) ;
  operating_conditions (hbt_wcs_125C) {
    process : 1 ;
    temperature : 125 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_wcs_125C ;
  default_max_transition : 20 ;
  lu_table_template (ulx_delay) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("5, 20") ;
    index_2 ("2, 10") ;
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
  cell (ulx_cml_demux2) {
    area : 4910.88 ;
    cell_leakage_power : 34.6964 ;
    leakage_power () {
      value : 34.6964 ;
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
      capacitance : 22.741 ;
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
            "1.00" \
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
            "-0.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : setup_rising ;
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
        timing_type : hold_rising ;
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
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 23.036 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 51.532 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 51.552 ;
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
            "7.06, 7.83", \
            "6.58, 7.62" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.79, 9.36", \
            "11.36, 12.64" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.98, 7.77", \
            "6.51, 7.56" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.71, 9.30", \
            "11.26, 12.54" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.47, -2.54", \
            "-4.95, -5.10" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.41, -2.49", \
            "-4.93, -5.08" \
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
            "6.98, 7.77", \
            "6.51, 7.56" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.71, 9.30", \
            "11.26, 12.54" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.06, 7.83", \
            "6.58, 7.62" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.79, 9.36", \
            "11.36, 12.64" \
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
            "6.01, 6.81", \
            "4.99, 6.12" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.90, 7.27", \
            "9.19, 10.47" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.96, 6.76", \
            "4.96, 6.09" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.78, 7.19", \
            "9.13, 10.41" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.41, -2.49", \
            "-4.93, -5.08" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.47, -2.54", \
            "-4.95, -5.10" \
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
            "5.96, 6.76", \
            "4.96, 6.09" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.78, 7.19", \
            "9.13, 10.41" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.01, 6.81", \
            "4.99, 6.12" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.90, 7.27", \
            "9.19, 10.47" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.6389 ;
    leakage_power () {
      value : 15.6389 ;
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
      capacitance : 19.685 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.837 ;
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
            "7.17, 7.91", \
            "7.68, 8.72" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.88, 8.35", \
            "10.47, 11.61" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.21, 7.96", \
            "7.82, 8.85" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.84, 8.33", \
            "10.66, 11.80" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.76, -0.78", \
            "-0.74, -0.75" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.32, -1.33", \
            "-1.32, -1.33" \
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
            "7.21, 7.96", \
            "7.82, 8.85" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.84, 8.33", \
            "10.66, 11.80" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.17, 7.91", \
            "7.68, 8.72" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.88, 8.35", \
            "10.47, 11.61" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 7.1145 ;
    leakage_power () {
      value : 7.1145 ;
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
      capacitance : 4.840 ;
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
            "-1.00, 0.00" \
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
      capacitance : 5.590 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.167 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.294 ;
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
            "5.57, 6.33", \
            "4.62, 5.79" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.40, 6.96", \
            "9.06, 10.30" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.56, 6.32", \
            "4.62, 5.79" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.27, 6.87", \
            "8.99, 10.23" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.15, 4.87", \
            "5.43, 6.44" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.64, 7.19", \
            "12.43, 13.14" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.87, 4.60", \
            "4.34, 5.34" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.58, 7.14", \
            "12.47, 13.17" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.20, 0.18", \
            "0.20, 0.19" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.24, 0.23", \
            "0.27, 0.26" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.04, -0.05", \
            "-0.04, -0.04" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.17, 0.17", \
            "0.18, 0.18" \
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
            "5.56, 6.32", \
            "4.62, 5.79" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.27, 6.87", \
            "8.99, 10.23" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.57, 6.33", \
            "4.62, 5.79" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.40, 6.96", \
            "9.06, 10.30" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.87, 4.60", \
            "4.34, 5.34" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.58, 7.14", \
            "12.47, 13.17" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.15, 4.87", \
            "5.43, 6.44" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.64, 7.19", \
            "12.43, 13.14" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 73.2821 ;
    leakage_power () {
      value : 73.2821 ;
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
      capacitance : 23.369 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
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
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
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
        timing_type : setup_rising ;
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
      timing () {
        related_pin : "CK" ;
        timing_type : hold_rising ;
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
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 27.383 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 61.785 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 62.088 ;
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
            "7.98, 8.67", \
            "6.88, 7.64" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.54, 7.61", \
            "9.45, 10.31" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.91, 8.63", \
            "6.83, 7.59" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.22, 7.30", \
            "9.30, 10.12" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.48, -6.12", \
            "-12.97, -12.70" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.51, -6.14", \
            "-12.96, -12.69" \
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
            "7.91, 8.63", \
            "6.83, 7.59" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.22, 7.30", \
            "9.30, 10.12" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.98, 8.67", \
            "6.88, 7.64" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.54, 7.61", \
            "9.45, 10.31" \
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
            "6.94, 7.66", \
            "5.70, 6.50" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.27, 6.14", \
            "8.34, 8.99" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.90, 7.65", \
            "5.70, 6.51" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.10, 5.96", \
            "8.25, 8.88" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.51, -6.14", \
            "-12.96, -12.69" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.48, -6.12", \
            "-12.97, -12.70" \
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
            "6.90, 7.65", \
            "5.70, 6.51" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.10, 5.96", \
            "8.25, 8.88" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.94, 7.66", \
            "5.70, 6.50" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.27, 6.14", \
            "8.34, 8.99" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 32.6527 ;
    leakage_power () {
      value : 32.6527 ;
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
      capacitance : 22.358 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 22.055 ;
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
            "7.75, 8.54", \
            "7.35, 8.19" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.67, 6.98", \
            "9.04, 9.83" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.91, 8.69", \
            "7.62, 8.44" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.92, 7.25", \
            "9.63, 10.36" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.91, -0.91", \
            "-1.00, -1.00" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.27, -2.27", \
            "-2.49, -2.50" \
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
            "7.91, 8.69", \
            "7.62, 8.44" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.92, 7.25", \
            "9.63, 10.36" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.75, 8.54", \
            "7.35, 8.19" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.67, 6.98", \
            "9.04, 9.83" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 15.2946 ;
    leakage_power () {
      value : 15.2946 ;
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
      capacitance : 4.717 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-0.50, -2.00", \
            "1.00, 0.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "-0.50, -2.00", \
            "0.50, 0.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "1.00, 2.50", \
            "-0.50, 0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "1.00, 2.50", \
            "0.00, 0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.565 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.509 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 9.143 ;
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
            "6.20, 6.90", \
            "4.79, 5.60" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.45, 5.24", \
            "8.03, 8.65" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.27, 7.00", \
            "5.04, 5.85" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.30, 5.11", \
            "8.06, 8.65" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.52, 5.17", \
            "5.88, 6.52" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.55, 5.14", \
            "11.72, 11.82" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.93, 4.61", \
            "3.45, 4.08" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.43, 5.00", \
            "11.77, 11.87" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.03, 0.03", \
            "0.05, 0.05" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.09, 0.09", \
            "0.13, 0.13" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.19, -0.19", \
            "-0.20, -0.20" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.35, 0.35", \
            "0.36, 0.36" \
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
            "6.27, 7.00", \
            "5.04, 5.85" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.30, 5.11", \
            "8.06, 8.65" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.20, 6.90", \
            "4.79, 5.60" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.45, 5.24", \
            "8.03, 8.65" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.93, 4.61", \
            "3.45, 4.08" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.43, 5.00", \
            "11.77, 11.87" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.52, 5.17", \
            "5.88, 6.52" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.55, 5.14", \
            "11.72, 11.82" \
          );
        }
      }
    }
  }
}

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
    cell_leakage_power : 33.7176 ;
    leakage_power () {
      value : 33.7176 ;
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
      capacitance : 24.55 ;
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
            "0.00" \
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
            "0.50" \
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
      capacitance : 24.98 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 52.67 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 52.45 ;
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
            "9.37, 10.13", \
            "9.36, 10.33" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.24, 9.68", \
            "11.92, 12.87" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.33, 10.10", \
            "9.29, 10.27" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.22, 9.68", \
            "11.89, 12.87" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.03, -0.10", \
            "-3.92, -4.38" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-4.77, -4.92", \
            "-9.00, -9.52" \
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
            "9.33, 10.10", \
            "9.29, 10.27" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.22, 9.68", \
            "11.89, 12.87" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.37, 10.13", \
            "9.36, 10.33" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.24, 9.68", \
            "11.92, 12.87" \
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
            "8.58, 9.37", \
            "8.11, 9.19" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.41, 7.56", \
            "10.00, 11.13" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.62, 9.43", \
            "8.14, 9.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.38, 7.57", \
            "9.88, 11.02" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.77, -4.92", \
            "-9.00, -9.52" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.03, -0.10", \
            "-3.92, -4.38" \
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
            "8.62, 9.43", \
            "8.14, 9.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.38, 7.57", \
            "9.88, 11.02" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.58, 9.37", \
            "8.11, 9.19" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.41, 7.56", \
            "10.00, 11.13" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.2038 ;
    leakage_power () {
      value : 15.2038 ;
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
      capacitance : 20.06 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.07 ;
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
            "8.47, 9.26", \
            "9.19, 10.21" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.67, 9.16", \
            "11.06, 12.17" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.54, 9.33", \
            "9.30, 10.32" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.56, 9.08", \
            "11.11, 12.23" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-3.38, -3.40", \
            "-3.35, -3.39" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.88, -1.90", \
            "-1.93, -1.96" \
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
            "8.54, 9.33", \
            "9.30, 10.32" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.56, 9.08", \
            "11.11, 12.23" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.47, 9.26", \
            "9.19, 10.21" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.67, 9.16", \
            "11.06, 12.17" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.9189 ;
    leakage_power () {
      value : 6.9189 ;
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
      capacitance : 5.26 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.00, -1.50", \
            "1.00, 0.00" \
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
            "-0.50, 0.50" \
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
      capacitance : 6.03 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.39 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.48 ;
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
            "6.35, 7.11", \
            "5.60, 6.72" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.77, 7.31", \
            "9.47, 10.63" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.35, 7.11", \
            "5.62, 6.74" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.61, 7.18", \
            "9.39, 10.53" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.45, 5.18", \
            "5.88, 6.87" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.91, 7.46", \
            "12.60, 13.31" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.20, 4.92", \
            "4.85, 5.84" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.82, 7.38", \
            "12.64, 13.33" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.25, -2.27", \
            "-2.21, -2.23" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "1.20, 1.19", \
            "1.29, 1.28" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.35, -2.35", \
            "-2.35, -2.34" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "2.65, 2.65", \
            "2.67, 2.68" \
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
            "6.35, 7.11", \
            "5.62, 6.74" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.61, 7.18", \
            "9.39, 10.53" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.35, 7.11", \
            "5.60, 6.72" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.77, 7.31", \
            "9.47, 10.63" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.20, 4.92", \
            "4.85, 5.84" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.82, 7.38", \
            "12.64, 13.33" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.45, 5.18", \
            "5.88, 6.87" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.91, 7.46", \
            "12.60, 13.31" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 69.3307 ;
    leakage_power () {
      value : 69.3307 ;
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
      capacitance : 25.79 ;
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
            "-1.50" \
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
            "2.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 30.51 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 63.59 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 63.29 ;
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
            "12.21, 13.00", \
            "12.08, 12.96" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.65, 9.84", \
            "11.69, 12.60" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "13.17, 14.15", \
            "13.36, 14.34" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.28, 9.42", \
            "11.67, 12.51" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-5.70, -5.31", \
            "-14.62, -14.71" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-11.57, -11.17", \
            "-21.98, -22.17" \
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
            "13.17, 14.15", \
            "13.36, 14.34" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.28, 9.42", \
            "11.67, 12.51" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "12.21, 13.00", \
            "12.08, 12.96" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.65, 9.84", \
            "11.69, 12.60" \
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
            "11.55, 12.41", \
            "11.35, 12.31" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.30, 8.24", \
            "10.32, 11.24" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "12.28, 13.29", \
            "12.45, 13.47" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.14, 7.98", \
            "10.32, 11.11" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-11.57, -11.17", \
            "-21.98, -22.17" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-5.70, -5.31", \
            "-14.62, -14.71" \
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
            "12.28, 13.29", \
            "12.45, 13.47" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.14, 7.98", \
            "10.32, 11.11" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.55, 12.41", \
            "11.35, 12.31" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.30, 8.24", \
            "10.32, 11.24" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 30.9868 ;
    leakage_power () {
      value : 30.9868 ;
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
      capacitance : 22.88 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 22.32 ;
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
            "10.07, 10.89", \
            "10.03, 10.93" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.29, 8.68", \
            "10.32, 11.23" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.16, 12.22", \
            "11.55, 12.55" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.43, 8.75", \
            "10.70, 11.48" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "3.29, 3.29", \
            "3.29, 3.29" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-8.08, -8.08", \
            "-8.42, -8.45" \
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
            "11.16, 12.22", \
            "11.55, 12.55" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.43, 8.75", \
            "10.70, 11.48" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.07, 10.89", \
            "10.03, 10.93" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.29, 8.68", \
            "10.32, 11.23" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 14.5769 ;
    leakage_power () {
      value : 14.5769 ;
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
      capacitance : 5.20 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-1.50, -3.00", \
            "-1.00, -2.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, -2.00", \
            "1.00, 0.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "2.00, 3.50", \
            "1.50, 2.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.50, 2.50", \
            "-0.50, 0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.31 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.82 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 9.39 ;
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
            "8.07, 8.84", \
            "7.07, 7.97" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.92, 6.83", \
            "9.05, 9.77" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.87, 9.83", \
            "8.56, 9.54" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.55, 6.41", \
            "9.15, 9.75" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "5.39, 6.12", \
            "6.24, 7.04" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.85, 6.59", \
            "14.25, 14.42" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.73, 6.62", \
            "6.14, 6.95" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.50, 6.20", \
            "14.20, 14.34" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.39, -2.40", \
            "-2.29, -2.31" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.51, -0.51", \
            "-0.34, -0.35" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.62, -4.62", \
            "-4.65, -4.65" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "5.03, 5.03", \
            "5.07, 5.08" \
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
            "8.87, 9.83", \
            "8.56, 9.54" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.55, 6.41", \
            "9.15, 9.75" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.07, 8.84", \
            "7.07, 7.97" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.92, 6.83", \
            "9.05, 9.77" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "5.73, 6.62", \
            "6.14, 6.95" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.50, 6.20", \
            "14.20, 14.34" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.39, 6.12", \
            "6.24, 7.04" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.85, 6.59", \
            "14.25, 14.42" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_1) {
    area : 617.76 ;
    cell_leakage_power : 13.4745 ;
    leakage_power () {
      value : 13.4745 ;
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
      capacitance : 6.45 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.80 ;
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
            "0.70, 1.09, 2.95, 10.61", \
            "0.53, 0.89, 2.71, 11.60" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.98, 6.12, 22.84", \
            "20.00, 20.01, 20.02, 26.24" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.83, 1.21, 3.13, 11.30", \
            "1.04, 1.39, 3.22, 12.31" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 6.07, 22.69", \
            "20.01, 20.01, 20.02, 26.22" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.55, -0.55, -0.54, -0.49", \
            "-0.54, -0.54, -0.54, -0.52" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.52, 0.52, 0.54, 0.60", \
            "0.52, 0.53, 0.53, 0.56" \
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
            "0.83, 1.21, 3.13, 11.30", \
            "1.04, 1.39, 3.22, 12.31" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 6.07, 22.69", \
            "20.01, 20.01, 20.02, 26.22" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.70, 1.09, 2.95, 10.61", \
            "0.53, 0.89, 2.71, 11.60" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.98, 6.12, 22.84", \
            "20.00, 20.01, 20.02, 26.24" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_2) {
    area : 848.64 ;
    cell_leakage_power : 26.2458 ;
    leakage_power () {
      value : 26.2458 ;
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
      capacitance : 11.91 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 10.81 ;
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
            "0.85, 1.06, 2.19, 6.55", \
            "0.65, 0.84, 1.82, 6.88" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 5.16, 11.60", \
            "20.00, 20.00, 19.95, 20.95" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.97, 1.18, 2.33, 7.02", \
            "1.16, 1.36, 2.33, 7.42" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.93, 5.13, 11.34", \
            "20.01, 20.01, 19.96, 20.94" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.71, -0.72, -0.71, -0.64", \
            "-0.72, -0.71, -0.71, -0.68" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.64, 0.64, 0.65, 0.75", \
            "0.64, 0.64, 0.66, 0.68" \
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
            "0.97, 1.18, 2.33, 7.02", \
            "1.16, 1.36, 2.33, 7.42" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.93, 5.13, 11.34", \
            "20.01, 20.01, 19.96, 20.94" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.85, 1.06, 2.19, 6.55", \
            "0.65, 0.84, 1.82, 6.88" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 5.16, 11.60", \
            "20.00, 20.00, 19.95, 20.95" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_4) {
    area : 1310.40 ;
    cell_leakage_power : 49.7831 ;
    leakage_power () {
      value : 49.7831 ;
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
      capacitance : 22.92 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.92 ;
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
            "1.37, 1.51, 2.25, 5.19", \
            "1.14, 1.26, 1.84, 4.89" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.03, 4.99, 5.04, 7.56", \
            "19.98, 19.97, 19.90, 19.84" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.48, 1.62, 2.37, 5.46", \
            "1.61, 1.73, 2.31, 5.35" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.03, 4.99, 5.03, 7.61", \
            "19.99, 19.99, 19.92, 19.85" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.49, -0.51, -0.56, -0.51", \
            "-0.52, -0.50, -0.47, -0.45" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.31, 0.33, 0.30, 0.38", \
            "0.34, 0.36, 0.40, 0.41" \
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
            "1.48, 1.62, 2.37, 5.46", \
            "1.61, 1.73, 2.31, 5.35" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.03, 4.99, 5.03, 7.61", \
            "19.99, 19.99, 19.92, 19.85" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.37, 1.51, 2.25, 5.19", \
            "1.14, 1.26, 1.84, 4.89" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.03, 4.99, 5.04, 7.56", \
            "19.98, 19.97, 19.90, 19.84" \
          );
        }
      }
    }
  }
}

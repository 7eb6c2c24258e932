/*
 * ulvex_hbt_wcs_m40C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_wcs, -40 C.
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
library (ulvex_hbt_wcs_m40C) {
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
  operating_conditions (hbt_wcs_m40C) {
    process : 1 ;
    temperature : -40 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_wcs_m40C ;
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
    cell_leakage_power : 34.1773 ;
    leakage_power () {
      value : 34.1773 ;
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
      capacitance : 24.13 ;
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
      capacitance : 24.56 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 48.81 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 48.60 ;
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
            "8.05, 8.78", \
            "8.23, 9.17" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.56, 9.18", \
            "10.58, 11.65" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.00, 8.75", \
            "8.18, 9.12" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.47, 9.12", \
            "10.47, 11.56" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.43, 0.31", \
            "-2.83, -3.22" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-5.01, -5.14", \
            "-8.55, -9.00" \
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
            "8.00, 8.75", \
            "8.18, 9.12" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.47, 9.12", \
            "10.47, 11.56" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.05, 8.78", \
            "8.23, 9.17" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.56, 9.18", \
            "10.58, 11.65" \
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
            "7.34, 8.08", \
            "7.16, 8.18" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.50, 6.72", \
            "8.51, 9.68" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.32, 8.07", \
            "7.14, 8.16" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.36, 6.62", \
            "8.42, 9.59" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-5.01, -5.14", \
            "-8.55, -9.00" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.43, 0.31", \
            "-2.83, -3.22" \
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
            "7.32, 8.07", \
            "7.14, 8.16" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.36, 6.62", \
            "8.42, 9.59" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.34, 8.08", \
            "7.16, 8.18" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.50, 6.72", \
            "8.51, 9.68" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.0874 ;
    leakage_power () {
      value : 15.0874 ;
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
      capacitance : 18.01 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 18.02 ;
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
            "7.13, 7.89", \
            "8.21, 9.20" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.03, 8.64", \
            "9.84, 11.01" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.31, 8.07", \
            "8.38, 9.36" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.89, 8.53", \
            "9.68, 10.88" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-3.17, -3.21", \
            "-3.23, -3.28" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.62, -2.66", \
            "-2.71, -2.77" \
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
            "7.31, 8.07", \
            "8.38, 9.36" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.89, 8.53", \
            "9.68, 10.88" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.13, 7.89", \
            "8.21, 9.20" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.03, 8.64", \
            "9.84, 11.01" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.8903 ;
    leakage_power () {
      value : 6.8903 ;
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
      capacitance : 5.05 ;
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
      capacitance : 5.83 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.59 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.69 ;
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
            "5.31, 6.05", \
            "4.75, 5.82" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.25, 6.92", \
            "8.29, 9.48" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.30, 6.04", \
            "4.75, 5.83" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.09, 6.81", \
            "8.21, 9.40" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.99, 4.71", \
            "5.49, 6.45" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.52, 7.17", \
            "10.74, 11.51" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.68, 4.41", \
            "4.28, 5.24" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.36, 7.07", \
            "10.72, 11.48" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.57, -2.60", \
            "-2.50, -2.52" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "1.02, 0.99", \
            "1.11, 1.10" \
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
            "2.71, 2.70", \
            "2.71, 2.71" \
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
            "5.30, 6.04", \
            "4.75, 5.83" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.09, 6.81", \
            "8.21, 9.40" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.31, 6.05", \
            "4.75, 5.82" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.25, 6.92", \
            "8.29, 9.48" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.68, 4.41", \
            "4.28, 5.24" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.36, 7.07", \
            "10.72, 11.48" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.99, 4.71", \
            "5.49, 6.45" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.52, 7.17", \
            "10.74, 11.51" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 71.2287 ;
    leakage_power () {
      value : 71.2287 ;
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
      capacitance : 25.81 ;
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
            "0.00" \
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
            "0.50" \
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
      capacitance : 30.56 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 60.92 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 60.61 ;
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
            "10.61, 11.34", \
            "10.67, 11.44" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.51, 8.74", \
            "9.96, 10.91" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.05, 11.94", \
            "11.13, 11.97" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.01, 8.17", \
            "9.76, 10.63" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.81, -6.40", \
            "-19.61, -19.72" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-11.33, -10.93", \
            "-24.90, -25.09" \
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
            "11.05, 11.94", \
            "11.13, 11.97" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.01, 8.17", \
            "9.76, 10.63" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.61, 11.34", \
            "10.67, 11.44" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.51, 8.74", \
            "9.96, 10.91" \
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
            "9.90, 10.65", \
            "9.97, 10.81" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.02, 6.89", \
            "8.61, 9.34" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.51, 11.38", \
            "10.86, 11.73" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.88, 6.66", \
            "8.42, 9.06" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-11.33, -10.93", \
            "-24.90, -25.09" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.81, -6.40", \
            "-19.61, -19.72" \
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
            "10.51, 11.38", \
            "10.86, 11.73" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.88, 6.66", \
            "8.42, 9.06" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.90, 10.65", \
            "9.97, 10.81" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.02, 6.89", \
            "8.61, 9.34" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 30.7417 ;
    leakage_power () {
      value : 30.7417 ;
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
      capacitance : 20.85 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.28 ;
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
            "8.44, 9.19", \
            "8.81, 9.59" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.44, 7.86", \
            "8.75, 9.59" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.57, 10.57", \
            "10.33, 11.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.49, 7.85", \
            "8.81, 9.54" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "3.25, 3.24", \
            "3.03, 3.01" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-9.65, -9.63", \
            "-10.19, -10.22" \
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
            "9.57, 10.57", \
            "10.33, 11.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.49, 7.85", \
            "8.81, 9.54" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.44, 9.19", \
            "8.81, 9.59" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.44, 7.86", \
            "8.75, 9.59" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 14.4722 ;
    leakage_power () {
      value : 14.4722 ;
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
      capacitance : 5.22 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-1.00, -2.50", \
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
            "1.50, 3.00", \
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
      capacitance : 7.35 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.21 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.79 ;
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
            "6.82, 7.49", \
            "6.06, 6.83" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.19, 6.03", \
            "7.70, 8.32" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.47, 8.32", \
            "7.22, 8.06" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.85, 5.61", \
            "7.81, 8.31" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.84, 5.49", \
            "5.99, 6.69" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.22, 5.90", \
            "12.30, 12.45" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.99, 5.79", \
            "5.11, 5.82" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.88, 5.51", \
            "12.27, 12.41" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.77, -2.78", \
            "-3.33, -3.34" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.76, -0.76", \
            "-1.30, -1.30" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.80, -4.80", \
            "-4.83, -4.83" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "5.11, 5.12", \
            "5.14, 5.14" \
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
            "7.47, 8.32", \
            "7.22, 8.06" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.85, 5.61", \
            "7.81, 8.31" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.82, 7.49", \
            "6.06, 6.83" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.19, 6.03", \
            "7.70, 8.32" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.99, 5.79", \
            "5.11, 5.82" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.88, 5.51", \
            "12.27, 12.41" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.84, 5.49", \
            "5.99, 6.69" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.22, 5.90", \
            "12.30, 12.45" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_1) {
    area : 617.76 ;
    cell_leakage_power : 13.3269 ;
    leakage_power () {
      value : 13.3269 ;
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
      capacitance : 6.15 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.50 ;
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
            "0.58, 0.89, 2.56, 9.90", \
            "0.42, 0.72, 2.26, 10.22" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.97, 5.82, 21.85", \
            "20.00, 20.00, 20.01, 24.75" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.69, 1.00, 2.71, 10.52", \
            "0.89, 1.19, 2.73, 10.86" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.97, 5.77, 21.78", \
            "20.01, 20.01, 20.02, 24.79" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.52, -0.52, -0.51, -0.46", \
            "-0.52, -0.52, -0.51, -0.50" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.50, 0.50, 0.52, 0.58", \
            "0.51, 0.51, 0.52, 0.53" \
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
            "0.69, 1.00, 2.71, 10.52", \
            "0.89, 1.19, 2.73, 10.86" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.97, 5.77, 21.78", \
            "20.01, 20.01, 20.02, 24.79" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.58, 0.89, 2.56, 9.90", \
            "0.42, 0.72, 2.26, 10.22" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.97, 5.82, 21.85", \
            "20.00, 20.00, 20.01, 24.75" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_2) {
    area : 848.64 ;
    cell_leakage_power : 26.1550 ;
    leakage_power () {
      value : 26.1550 ;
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
      capacitance : 11.31 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 10.20 ;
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
            "0.71, 0.88, 1.84, 5.91", \
            "0.55, 0.71, 1.54, 5.84" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 5.02, 11.01", \
            "20.00, 20.00, 19.99, 20.60" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.82, 0.99, 1.96, 6.31", \
            "1.01, 1.17, 2.00, 6.33" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.94, 5.00, 10.77", \
            "20.01, 20.01, 20.00, 20.60" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.67, -0.66, -0.66, -0.58", \
            "-0.66, -0.64, -0.62, -0.62" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.58, 0.58, 0.59, 0.69", \
            "0.62, 0.62, 0.62, 0.62" \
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
            "0.82, 0.99, 1.96, 6.31", \
            "1.01, 1.17, 2.00, 6.33" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.94, 5.00, 10.77", \
            "20.01, 20.01, 20.00, 20.60" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.71, 0.88, 1.84, 5.91", \
            "0.55, 0.71, 1.54, 5.84" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.94, 5.02, 11.01", \
            "20.00, 20.00, 19.99, 20.60" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_4) {
    area : 1310.40 ;
    cell_leakage_power : 50.3267 ;
    leakage_power () {
      value : 50.3267 ;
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
      capacitance : 21.68 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.66 ;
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
            "1.19, 1.31, 1.92, 4.57", \
            "1.02, 1.12, 1.63, 4.19" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.98, 4.93, 6.97", \
            "19.99, 19.99, 19.97, 19.85" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.29, 1.40, 2.02, 4.79", \
            "1.42, 1.52, 2.02, 4.59" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.98, 4.92, 7.00", \
            "20.00, 20.00, 19.98, 19.86" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.43, -0.41, -0.41, -0.37", \
            "-0.29, -0.29, -0.28, -0.30" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.15, 0.16, 0.16, 0.22", \
            "0.28, 0.28, 0.28, 0.27" \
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
            "1.29, 1.40, 2.02, 4.79", \
            "1.42, 1.52, 2.02, 4.59" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.98, 4.92, 7.00", \
            "20.00, 20.00, 19.98, 19.86" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.19, 1.31, 1.92, 4.57", \
            "1.02, 1.12, 1.63, 4.19" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.01, 4.98, 4.93, 6.97", \
            "19.99, 19.99, 19.97, 19.85" \
          );
        }
      }
    }
  }
}

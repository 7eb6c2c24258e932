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
    cell_leakage_power : 34.9766 ;
    leakage_power () {
      value : 34.9766 ;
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
      capacitance : 22.565 ;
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
        timing_type : hold_rising ;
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
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 22.856 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 47.424 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 47.443 ;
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
            "6.36, 7.10", \
            "6.06, 7.06" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.29, 8.96", \
            "10.39, 11.64" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.30, 7.05", \
            "6.00, 7.00" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.23, 8.91", \
            "10.31, 11.56" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.49, -2.57", \
            "-4.83, -4.96" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.45, -2.53", \
            "-4.80, -4.94" \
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
            "6.30, 7.05", \
            "6.00, 7.00" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.23, 8.91", \
            "10.31, 11.56" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.36, 7.10", \
            "6.06, 7.06" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.29, 8.96", \
            "10.39, 11.64" \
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
            "5.37, 6.11", \
            "4.57, 5.65" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.29, 6.71", \
            "8.36, 9.66" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.32, 6.08", \
            "4.53, 5.63" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.18, 6.64", \
            "8.29, 9.59" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.45, -2.53", \
            "-4.80, -4.94" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.49, -2.57", \
            "-4.83, -4.96" \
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
            "5.32, 6.08", \
            "4.53, 5.63" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.18, 6.64", \
            "8.29, 9.59" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.37, 6.11", \
            "4.57, 5.65" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.29, 6.71", \
            "8.36, 9.66" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.5645 ;
    leakage_power () {
      value : 15.5645 ;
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
      capacitance : 17.549 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 17.700 ;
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
            "6.43, 7.16", \
            "7.24, 8.26" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.40, 7.94", \
            "9.65, 10.82" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.51, 7.24", \
            "7.36, 8.36" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.34, 7.90", \
            "9.75, 10.92" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.65, -0.67", \
            "-0.65, -0.67" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.49, -1.52", \
            "-1.52, -1.54" \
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
            "6.51, 7.24", \
            "7.36, 8.36" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.34, 7.90", \
            "9.75, 10.92" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.43, 7.16", \
            "7.24, 8.26" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.40, 7.94", \
            "9.65, 10.82" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 7.0981 ;
    leakage_power () {
      value : 7.0981 ;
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
      capacitance : 4.764 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, -0.50", \
            "1.50, 0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.50, -0.50", \
            "1.50, 0.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.00, 1.00", \
            "-1.00, 0.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, 1.00", \
            "-1.00, 0.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.513 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.351 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.401 ;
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
            "5.03, 5.78", \
            "4.26, 5.39" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.08, 6.71", \
            "8.32, 9.58" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.01, 5.76", \
            "4.25, 5.39" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.94, 6.61", \
            "8.25, 9.52" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.88, 4.60", \
            "5.20, 6.19" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.37, 6.97", \
            "11.26, 12.00" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.57, 4.31", \
            "4.00, 4.99" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.28, 6.91", \
            "11.26, 12.00" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.06, 0.04", \
            "0.09, 0.08" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.14, 0.12", \
            "0.18, 0.17" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.02, -0.02", \
            "-0.02, -0.02" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.21, 0.20", \
            "0.21, 0.21" \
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
            "5.01, 5.76", \
            "4.25, 5.39" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.94, 6.61", \
            "8.25, 9.52" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.03, 5.78", \
            "4.26, 5.39" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.08, 6.71", \
            "8.32, 9.58" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.57, 4.31", \
            "4.00, 4.99" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.28, 6.91", \
            "11.26, 12.00" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.88, 4.60", \
            "5.20, 6.19" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.37, 6.97", \
            "11.26, 12.00" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 74.2421 ;
    leakage_power () {
      value : 74.2421 ;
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
      capacitance : 23.578 ;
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
      capacitance : 27.595 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 58.757 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 59.237 ;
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
            "7.11, 7.76", \
            "6.08, 6.77" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.99, 7.10", \
            "8.32, 9.09" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.05, 7.73", \
            "6.03, 6.72" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.66, 6.78", \
            "8.19, 8.93" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.50, -6.11", \
            "-13.83, -13.56" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.53, -6.15", \
            "-13.83, -13.57" \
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
            "7.05, 7.73", \
            "6.03, 6.72" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.66, 6.78", \
            "8.19, 8.93" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.11, 7.76", \
            "6.08, 6.77" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.99, 7.10", \
            "8.32, 9.09" \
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
            "6.15, 6.81", \
            "5.02, 5.75" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.69, 5.55", \
            "7.40, 7.98" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.12, 6.81", \
            "5.04, 5.77" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.52, 5.37", \
            "7.32, 7.88" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.53, -6.15", \
            "-13.83, -13.57" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.50, -6.11", \
            "-13.83, -13.56" \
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
            "6.12, 6.81", \
            "5.04, 5.77" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.52, 5.37", \
            "7.32, 7.88" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.15, 6.81", \
            "5.02, 5.75" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.69, 5.55", \
            "7.40, 7.98" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 32.4672 ;
    leakage_power () {
      value : 32.4672 ;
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
      capacitance : 20.321 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.948 ;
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
            "6.89, 7.63", \
            "6.74, 7.51" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.21, 6.54", \
            "8.03, 8.79" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.15, 7.88", \
            "7.08, 7.85" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.48, 6.83", \
            "8.43, 9.12" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-1.03, -1.04", \
            "-1.13, -1.14" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.75, -2.76", \
            "-2.97, -2.99" \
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
            "7.15, 7.88", \
            "7.08, 7.85" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.48, 6.83", \
            "8.43, 9.12" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.89, 7.63", \
            "6.74, 7.51" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.21, 6.54", \
            "8.03, 8.79" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 15.2224 ;
    leakage_power () {
      value : 15.2224 ;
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
      capacitance : 4.850 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-0.50, -1.50", \
            "1.00, 0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "-0.50, -1.50", \
            "1.00, 0.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "1.00, 2.00", \
            "-0.50, 0.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "1.00, 2.00", \
            "-0.50, 0.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.679 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.863 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.487 ;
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
            "5.59, 6.23", \
            "4.31, 5.04" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.07, 4.84", \
            "7.09, 7.65" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.63, 6.30", \
            "4.50, 5.23" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.95, 4.71", \
            "7.17, 7.69" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.21, 4.81", \
            "5.64, 6.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.18, 4.75", \
            "10.43, 10.52" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.56, 4.19", \
            "2.99, 3.57" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.08, 4.63", \
            "10.48, 10.56" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.11, -0.11", \
            "-0.07, -0.07" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.01, 0.00", \
            "0.04, 0.04" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.18, -0.18", \
            "-0.19, -0.19" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.37, 0.37", \
            "0.38, 0.38" \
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
            "5.63, 6.30", \
            "4.50, 5.23" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.95, 4.71", \
            "7.17, 7.69" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.59, 6.23", \
            "4.31, 5.04" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.07, 4.84", \
            "7.09, 7.65" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.56, 4.19", \
            "2.99, 3.57" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.08, 4.63", \
            "10.48, 10.56" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.21, 4.81", \
            "5.64, 6.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.18, 4.75", \
            "10.43, 10.52" \
          );
        }
      }
    }
  }
}

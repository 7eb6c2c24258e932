/*
 * ulvex_hbt_typ_27C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_typ, 27 C.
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
library (ulvex_hbt_typ_27C) {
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
  operating_conditions (hbt_typ_27C) {
    process : 1 ;
    temperature : 27 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_typ_27C ;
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
    cell_leakage_power : 34.2940 ;
    leakage_power () {
      value : 34.2940 ;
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
      capacitance : 23.42 ;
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
      capacitance : 23.85 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 47.13 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 46.92 ;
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
            "7.78, 8.50", \
            "7.99, 8.92" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.24, 8.88", \
            "10.18, 11.27" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.73, 8.46", \
            "7.93, 8.86" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.15, 8.82", \
            "10.07, 11.18" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.44, -0.57", \
            "-3.14, -3.50" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-5.83, -5.96", \
            "-8.76, -9.18" \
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
            "7.73, 8.46", \
            "7.93, 8.86" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.15, 8.82", \
            "10.07, 11.18" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.78, 8.50", \
            "7.99, 8.92" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.24, 8.88", \
            "10.18, 11.27" \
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
            "7.10, 7.83", \
            "6.92, 7.92" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.21, 6.40", \
            "8.13, 9.30" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.07, 7.80", \
            "6.89, 7.91" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.07, 6.31", \
            "8.04, 9.21" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-5.83, -5.96", \
            "-8.76, -9.18" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.44, -0.57", \
            "-3.14, -3.50" \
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
            "7.07, 7.80", \
            "6.89, 7.91" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.07, 6.31", \
            "8.04, 9.21" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.10, 7.83", \
            "6.92, 7.92" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.21, 6.40", \
            "8.13, 9.30" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.0294 ;
    leakage_power () {
      value : 15.0294 ;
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
      capacitance : 17.35 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 17.36 ;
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
            "6.82, 7.57", \
            "7.83, 8.81" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.51, 8.12", \
            "9.26, 10.44" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.95, 7.70", \
            "7.97, 8.94" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.39, 8.04", \
            "9.16, 10.35" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.96, -3.00", \
            "-3.00, -3.06" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.11, -2.15", \
            "-2.21, -2.26" \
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
            "6.95, 7.70", \
            "7.97, 8.94" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.39, 8.04", \
            "9.16, 10.35" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.82, 7.57", \
            "7.83, 8.81" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.51, 8.12", \
            "9.26, 10.44" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.9182 ;
    leakage_power () {
      value : 6.9182 ;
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
      capacitance : 4.70 ;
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
      capacitance : 5.47 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.26 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.35 ;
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
            "5.09, 5.80", \
            "4.50, 5.57" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.92, 6.61", \
            "7.88, 9.07" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.07, 5.79", \
            "4.50, 5.57" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.75, 6.49", \
            "7.79, 8.98" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.77, 4.48", \
            "5.17, 6.12" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.20, 6.85", \
            "10.41, 11.19" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.48, 4.21", \
            "4.05, 5.00" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.07, 6.77", \
            "10.41, 11.18" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.58, -2.62", \
            "-2.52, -2.54" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "1.00, 0.97", \
            "1.10, 1.09" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.34, -2.35", \
            "-2.34, -2.34" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "2.73, 2.72", \
            "2.74, 2.74" \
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
            "5.07, 5.79", \
            "4.50, 5.57" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.75, 6.49", \
            "7.79, 8.98" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.09, 5.80", \
            "4.50, 5.57" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.92, 6.61", \
            "7.88, 9.07" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.48, 4.21", \
            "4.05, 5.00" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.07, 6.77", \
            "10.41, 11.18" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.77, 4.48", \
            "5.17, 6.12" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.20, 6.85", \
            "10.41, 11.19" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 70.6862 ;
    leakage_power () {
      value : 70.6862 ;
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
      capacitance : 25.03 ;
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
            "-2.00" \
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
            "2.50" \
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
      capacitance : 29.79 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 59.21 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 58.89 ;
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
            "10.18, 10.88", \
            "10.26, 11.01" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.40, 8.66", \
            "9.56, 10.57" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.81, 11.70", \
            "10.98, 11.84" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.89, 8.10", \
            "9.34, 10.26" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.73, -6.27", \
            "-14.33, -14.28" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-11.41, -10.96", \
            "-19.66, -19.65" \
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
            "10.81, 11.70", \
            "10.98, 11.84" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.89, 8.10", \
            "9.34, 10.26" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.18, 10.88", \
            "10.26, 11.01" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.40, 8.66", \
            "9.56, 10.57" \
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
            "9.55, 10.28", \
            "9.62, 10.44" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.82, 6.75", \
            "8.20, 8.94" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.14, 11.01", \
            "10.44, 11.31" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.70, 6.54", \
            "8.02, 8.67" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-11.41, -10.96", \
            "-19.66, -19.65" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.73, -6.27", \
            "-14.33, -14.28" \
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
            "10.14, 11.01", \
            "10.44, 11.31" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.70, 6.54", \
            "8.02, 8.67" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.55, 10.28", \
            "9.62, 10.44" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.82, 6.75", \
            "8.20, 8.94" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 30.3468 ;
    leakage_power () {
      value : 30.3468 ;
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
      capacitance : 20.18 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.61 ;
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
            "8.07, 8.78", \
            "8.44, 9.21" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.18, 7.61", \
            "8.27, 9.16" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.13, 10.10", \
            "9.82, 10.71" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.25, 7.61", \
            "8.35, 9.15" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "3.68, 3.66", \
            "3.62, 3.60" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-8.31, -8.30", \
            "-8.63, -8.66" \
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
            "9.13, 10.10", \
            "9.82, 10.71" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.25, 7.61", \
            "8.35, 9.15" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.07, 8.78", \
            "8.44, 9.21" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.18, 7.61", \
            "8.27, 9.16" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 14.3808 ;
    leakage_power () {
      value : 14.3808 ;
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
      capacitance : 4.83 ;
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
      capacitance : 6.96 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.87 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.45 ;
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
            "6.51, 7.16", \
            "5.74, 6.50" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.99, 5.88", \
            "7.30, 7.94" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.13, 7.98", \
            "6.83, 7.67" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.64, 5.46", \
            "7.37, 7.90" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.56, 5.20", \
            "5.61, 6.29" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.01, 5.70", \
            "12.11, 12.25" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.70, 5.49", \
            "4.79, 5.48" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.72, 5.36", \
            "12.10, 12.22" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.69, -2.70", \
            "-2.54, -2.55" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.66, -0.67", \
            "-0.49, -0.50" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.65, -4.65", \
            "-4.68, -4.68" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "5.06, 5.06", \
            "5.09, 5.10" \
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
            "7.13, 7.98", \
            "6.83, 7.67" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.64, 5.46", \
            "7.37, 7.90" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.51, 7.16", \
            "5.74, 6.50" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.99, 5.88", \
            "7.30, 7.94" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.70, 5.49", \
            "4.79, 5.48" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.72, 5.36", \
            "12.10, 12.22" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.56, 5.20", \
            "5.61, 6.29" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.01, 5.70", \
            "12.11, 12.25" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_1) {
    area : 617.76 ;
    cell_leakage_power : 13.4234 ;
    leakage_power () {
      value : 13.4234 ;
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
      capacitance : 5.89 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.24 ;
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
            "0.54, 0.84, 2.46, 9.17", \
            "0.37, 0.66, 2.14, 9.89" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 5.78, 21.52", \
            "20.00, 20.00, 20.00, 24.66" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.65, 0.95, 2.61, 9.77", \
            "0.85, 1.14, 2.62, 10.55" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 5.72, 21.41", \
            "20.00, 20.01, 20.01, 24.68" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.51, -0.51, -0.49, -0.44", \
            "-0.51, -0.51, -0.50, -0.48" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.48, 0.49, 0.50, 0.58", \
            "0.49, 0.49, 0.49, 0.52" \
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
            "0.65, 0.95, 2.61, 9.77", \
            "0.85, 1.14, 2.62, 10.55" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 5.72, 21.41", \
            "20.00, 20.01, 20.01, 24.68" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.54, 0.84, 2.46, 9.17", \
            "0.37, 0.66, 2.14, 9.89" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 5.78, 21.52", \
            "20.00, 20.00, 20.00, 24.66" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_2) {
    area : 848.64 ;
    cell_leakage_power : 26.3239 ;
    leakage_power () {
      value : 26.3239 ;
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
      capacitance : 10.79 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 9.68 ;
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
            "0.66, 0.83, 1.76, 5.65", \
            "0.49, 0.65, 1.44, 5.64" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.93, 5.01, 10.76", \
            "20.00, 20.00, 19.99, 20.60" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.78, 0.94, 1.88, 6.04", \
            "0.96, 1.12, 1.92, 6.14" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.93, 4.98, 10.45", \
            "20.00, 20.01, 20.00, 20.60" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.61, -0.61, -0.60, -0.52", \
            "-0.61, -0.61, -0.58, -0.57" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.52, 0.52, 0.53, 0.65", \
            "0.53, 0.54, 0.55, 0.57" \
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
            "0.78, 0.94, 1.88, 6.04", \
            "0.96, 1.12, 1.92, 6.14" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.93, 4.98, 10.45", \
            "20.00, 20.01, 20.00, 20.60" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.66, 0.83, 1.76, 5.65", \
            "0.49, 0.65, 1.44, 5.64" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.93, 5.01, 10.76", \
            "20.00, 20.00, 19.99, 20.60" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_4) {
    area : 1310.40 ;
    cell_leakage_power : 50.5561 ;
    leakage_power () {
      value : 50.5561 ;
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
      capacitance : 20.64 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 18.63 ;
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
            "1.12, 1.23, 1.84, 4.46", \
            "0.94, 1.03, 1.52, 4.03" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.95, 4.89, 6.88", \
            "19.99, 19.99, 19.97, 19.84" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.22, 1.33, 1.94, 4.68", \
            "1.35, 1.44, 1.94, 4.44" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.95, 4.88, 6.90", \
            "20.00, 20.00, 19.98, 19.85" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.25, -0.23, -0.25, -0.19", \
            "-0.18, -0.17, -0.16, -0.17" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "-0.04, -0.03, -0.03, 0.05", \
            "0.05, 0.05, 0.04, 0.05" \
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
            "1.22, 1.33, 1.94, 4.68", \
            "1.35, 1.44, 1.94, 4.44" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.95, 4.88, 6.90", \
            "20.00, 20.00, 19.98, 19.85" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.12, 1.23, 1.84, 4.46", \
            "0.94, 1.03, 1.52, 4.03" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.98, 4.95, 4.89, 6.88", \
            "19.99, 19.99, 19.97, 19.84" \
          );
        }
      }
    }
  }
}

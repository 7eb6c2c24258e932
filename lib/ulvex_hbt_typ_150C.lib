/*
 * ulvex_hbt_typ_150C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_typ, 150 C (reported only: outside the checked -40..125 C range).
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
library (ulvex_hbt_typ_150C) {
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
  operating_conditions (hbt_typ_150C) {
    process : 1 ;
    temperature : 150 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_typ_150C ;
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
    cell_leakage_power : 34.2203 ;
    leakage_power () {
      value : 34.2203 ;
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
      capacitance : 23.86 ;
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
            "1.50" \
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
      capacitance : 24.28 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 50.88 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 50.66 ;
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
            "8.75, 9.50", \
            "8.76, 9.74" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.86, 9.35", \
            "11.41, 12.43" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.70, 9.46", \
            "8.70, 9.68" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.77, 9.28", \
            "11.29, 12.32" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-1.15, -1.31", \
            "-3.74, -4.16" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.42, -6.60", \
            "-9.35, -9.83" \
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
            "8.70, 9.46", \
            "8.70, 9.68" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.77, 9.28", \
            "11.29, 12.32" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.75, 9.50", \
            "8.76, 9.74" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.86, 9.35", \
            "11.41, 12.43" \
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
            "7.99, 8.77", \
            "7.52, 8.60" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.99, 7.16", \
            "9.36, 10.52" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.96, 8.75", \
            "7.50, 8.58" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.84, 7.05", \
            "9.28, 10.44" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.42, -6.60", \
            "-9.35, -9.83" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.15, -1.31", \
            "-3.74, -4.16" \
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
            "7.96, 8.75", \
            "7.50, 8.58" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.84, 7.05", \
            "9.28, 10.44" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.99, 8.77", \
            "7.52, 8.60" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.99, 7.16", \
            "9.36, 10.52" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.1971 ;
    leakage_power () {
      value : 15.1971 ;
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
      capacitance : 19.19 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.19 ;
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
            "7.81, 8.58", \
            "8.51, 9.53" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.12, 8.63", \
            "10.39, 11.52" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.87, 8.65", \
            "8.61, 9.63" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.01, 8.56", \
            "10.43, 11.57" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-3.29, -3.31", \
            "-3.27, -3.30" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.71, -1.73", \
            "-1.76, -1.79" \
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
            "7.87, 8.65", \
            "8.61, 9.63" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.01, 8.56", \
            "10.43, 11.57" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.81, 8.58", \
            "8.51, 9.53" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.12, 8.63", \
            "10.39, 11.52" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.9562 ;
    leakage_power () {
      value : 6.9562 ;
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
      capacitance : 4.91 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, -1.50", \
            "1.00, 0.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.50, -1.00", \
            "1.50, 0.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.00, 2.00", \
            "-0.50, 0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, 1.50", \
            "-1.00, 0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.68 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.03 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.12 ;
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
            "5.80, 6.55", \
            "5.01, 6.13" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.38, 6.95", \
            "8.92, 10.10" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.80, 6.55", \
            "5.02, 6.14" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.23, 6.83", \
            "8.84, 10.01" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.13, 4.85", \
            "5.45, 6.44" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.57, 7.13", \
            "12.04, 12.75" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.88, 4.61", \
            "4.46, 5.45" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.49, 7.07", \
            "12.07, 12.79" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.31, -2.33", \
            "-2.28, -2.30" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "1.18, 1.16", \
            "1.26, 1.25" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.37, -2.38", \
            "-2.36, -2.36" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "2.65, 2.65", \
            "2.68, 2.68" \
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
            "5.80, 6.55", \
            "5.02, 6.14" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.23, 6.83", \
            "8.84, 10.01" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.80, 6.55", \
            "5.01, 6.13" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.38, 6.95", \
            "8.92, 10.10" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.88, 4.61", \
            "4.46, 5.45" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.49, 7.07", \
            "12.07, 12.79" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.13, 4.85", \
            "5.45, 6.44" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.57, 7.13", \
            "12.04, 12.75" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 70.5009 ;
    leakage_power () {
      value : 70.5009 ;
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
      capacitance : 24.93 ;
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
      capacitance : 29.65 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 62.04 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 61.74 ;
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
            "11.29, 12.05", \
            "11.07, 11.92" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.21, 9.42", \
            "11.13, 12.13" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "12.18, 13.14", \
            "12.26, 13.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.79, 8.98", \
            "11.06, 12.00" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-5.88, -5.44", \
            "-13.39, -13.42" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-11.72, -11.28", \
            "-20.34, -20.47" \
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
            "12.18, 13.14", \
            "12.26, 13.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.79, 8.98", \
            "11.06, 12.00" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.29, 12.05", \
            "11.07, 11.92" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.21, 9.42", \
            "11.13, 12.13" \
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
            "10.64, 11.46", \
            "10.34, 11.27" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.75, 7.71", \
            "9.57, 10.46" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.31, 12.28", \
            "11.37, 12.36" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.55, 7.42", \
            "9.58, 10.35" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-11.72, -11.28", \
            "-20.34, -20.47" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-5.88, -5.44", \
            "-13.39, -13.42" \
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
            "11.31, 12.28", \
            "11.37, 12.36" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.55, 7.42", \
            "9.58, 10.35" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.64, 11.46", \
            "10.34, 11.27" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.75, 7.71", \
            "9.57, 10.46" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 30.8730 ;
    leakage_power () {
      value : 30.8730 ;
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
      capacitance : 22.03 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 21.47 ;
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
            "9.19, 9.98", \
            "9.16, 10.03" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.81, 8.23", \
            "9.62, 10.55" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.22, 11.25", \
            "10.60, 11.57" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.94, 8.27", \
            "9.97, 10.79" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "3.51, 3.50", \
            "3.53, 3.52" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.52, -7.51", \
            "-7.78, -7.80" \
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
            "10.22, 11.25", \
            "10.60, 11.57" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.94, 8.27", \
            "9.97, 10.79" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.19, 9.98", \
            "9.16, 10.03" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.81, 8.23", \
            "9.62, 10.55" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 14.5569 ;
    leakage_power () {
      value : 14.5569 ;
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
      capacitance : 4.77 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-1.00, -3.00", \
            "-1.00, -1.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "-0.50, -2.00", \
            "1.00, 0.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "1.50, 3.50", \
            "1.50, 2.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "1.00, 2.50", \
            "-0.50, 0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.88 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.50 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 9.07 ;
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
            "7.35, 8.09", \
            "6.31, 7.17" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.56, 6.48", \
            "8.50, 9.22" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.09, 9.02", \
            "7.68, 8.64" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.19, 6.07", \
            "8.58, 9.20" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.95, 5.64", \
            "5.76, 6.52" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.53, 6.25", \
            "13.80, 13.97" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.23, 6.08", \
            "5.53, 6.31" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.20, 5.89", \
            "13.77, 13.91" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.48, -2.49", \
            "-2.38, -2.39" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.57, -0.57", \
            "-0.41, -0.41" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.58, -4.58", \
            "-4.62, -4.62" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "4.97, 4.97", \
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
            "8.09, 9.02", \
            "7.68, 8.64" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.19, 6.07", \
            "8.58, 9.20" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.35, 8.09", \
            "6.31, 7.17" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.56, 6.48", \
            "8.50, 9.22" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "5.23, 6.08", \
            "5.53, 6.31" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.20, 5.89", \
            "13.77, 13.91" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.95, 5.64", \
            "5.76, 6.52" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.53, 6.25", \
            "13.80, 13.97" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_1) {
    area : 617.76 ;
    cell_leakage_power : 13.6004 ;
    leakage_power () {
      value : 13.6004 ;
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
      capacitance : 6.12 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.47 ;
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
            "0.63, 0.99, 2.77, 9.86", \
            "0.44, 0.78, 2.51, 11.03" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.98, 6.02, 22.29", \
            "20.00, 20.00, 20.02, 25.81" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.76, 1.11, 2.95, 10.53", \
            "0.97, 1.31, 3.03, 11.75" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 5.96, 22.14", \
            "20.01, 20.01, 20.03, 25.81" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.51, -0.51, -0.50, -0.45", \
            "-0.51, -0.51, -0.51, -0.48" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.49, 0.49, 0.51, 0.58", \
            "0.49, 0.49, 0.49, 0.54" \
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
            "0.76, 1.11, 2.95, 10.53", \
            "0.97, 1.31, 3.03, 11.75" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.97, 5.96, 22.14", \
            "20.01, 20.01, 20.03, 25.81" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.63, 0.99, 2.77, 9.86", \
            "0.44, 0.78, 2.51, 11.03" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.98, 6.02, 22.29", \
            "20.00, 20.00, 20.02, 25.81" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_2) {
    area : 848.64 ;
    cell_leakage_power : 26.5992 ;
    leakage_power () {
      value : 26.5992 ;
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
      capacitance : 11.25 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 10.14 ;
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
            "0.76, 0.96, 2.02, 6.16", \
            "0.56, 0.74, 1.67, 6.48" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.93, 5.11, 11.24", \
            "19.99, 20.00, 19.96, 20.88" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.88, 1.08, 2.16, 6.61", \
            "1.08, 1.26, 2.19, 7.03" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.92, 5.08, 10.92", \
            "20.01, 20.01, 19.98, 20.87" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.63, -0.63, -0.62, -0.54", \
            "-0.63, -0.63, -0.63, -0.60" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.54, 0.55, 0.55, 0.67", \
            "0.54, 0.54, 0.55, 0.59" \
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
            "0.88, 1.08, 2.16, 6.61", \
            "1.08, 1.26, 2.19, 7.03" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.92, 5.08, 10.92", \
            "20.01, 20.01, 19.98, 20.87" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.76, 0.96, 2.02, 6.16", \
            "0.56, 0.74, 1.67, 6.48" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.93, 5.11, 11.24", \
            "19.99, 20.00, 19.96, 20.88" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_4) {
    area : 1310.40 ;
    cell_leakage_power : 50.8050 ;
    leakage_power () {
      value : 50.8050 ;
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
      capacitance : 21.58 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.57 ;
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
            "1.25, 1.38, 2.08, 4.90", \
            "1.02, 1.13, 1.69, 4.57" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 4.96, 7.30", \
            "19.98, 19.98, 19.93, 19.85" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.36, 1.49, 2.20, 5.16", \
            "1.49, 1.61, 2.16, 5.04" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 4.95, 7.34", \
            "19.99, 19.99, 19.94, 19.86" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.31, -0.33, -0.33, -0.27", \
            "-0.34, -0.33, -0.29, -0.26" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.07, 0.06, 0.06, 0.15", \
            "0.05, 0.07, 0.11, 0.14" \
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
            "1.36, 1.49, 2.20, 5.16", \
            "1.49, 1.61, 2.16, 5.04" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 4.95, 7.34", \
            "19.99, 19.99, 19.94, 19.86" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.25, 1.38, 2.08, 4.90", \
            "1.02, 1.13, 1.69, 4.57" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 4.96, 7.30", \
            "19.98, 19.98, 19.93, 19.85" \
          );
        }
      }
    }
  }
}

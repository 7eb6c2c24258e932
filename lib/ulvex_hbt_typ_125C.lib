/*
 * ulvex_hbt_typ_125C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_typ, 125 C.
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
library (ulvex_hbt_typ_125C) {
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
  operating_conditions (hbt_typ_125C) {
    process : 1 ;
    temperature : 125 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_typ_125C ;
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
    cell_leakage_power : 34.2283 ;
    leakage_power () {
      value : 34.2283 ;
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
      capacitance : 23.70 ;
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
      capacitance : 24.12 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 49.58 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 49.36 ;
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
            "8.53, 9.27", \
            "8.59, 9.56" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.67, 9.20", \
            "11.11, 12.15" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.47, 9.22", \
            "8.53, 9.50" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.57, 9.12", \
            "11.00, 12.05" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-1.22, -1.38", \
            "-3.70, -4.10" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.51, -6.69", \
            "-9.30, -9.77" \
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
            "8.47, 9.22", \
            "8.53, 9.50" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.57, 9.12", \
            "11.00, 12.05" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.53, 9.27", \
            "8.59, 9.56" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.67, 9.20", \
            "11.11, 12.15" \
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
            "7.79, 8.56", \
            "7.40, 8.46" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.78, 6.93", \
            "9.07, 10.22" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.76, 8.53", \
            "7.37, 8.44" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.63, 6.83", \
            "8.98, 10.14" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.51, -6.69", \
            "-9.30, -9.77" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.22, -1.38", \
            "-3.70, -4.10" \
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
            "7.76, 8.53", \
            "7.37, 8.44" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.63, 6.83", \
            "8.98, 10.14" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.79, 8.56", \
            "7.40, 8.46" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.78, 6.93", \
            "9.07, 10.22" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.1597 ;
    leakage_power () {
      value : 15.1597 ;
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
      capacitance : 18.64 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 18.65 ;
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
            "7.57, 8.33", \
            "8.34, 9.35" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.92, 8.46", \
            "10.11, 11.25" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.63, 8.40", \
            "8.44, 9.45" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.81, 8.38", \
            "10.13, 11.28" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-3.20, -3.23", \
            "-3.19, -3.23" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.75, -1.77", \
            "-1.81, -1.85" \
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
            "7.63, 8.40", \
            "8.44, 9.45" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.81, 8.38", \
            "10.13, 11.28" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.57, 8.33", \
            "8.34, 9.35" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.92, 8.46", \
            "10.11, 11.25" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.9476 ;
    leakage_power () {
      value : 6.9476 ;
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
            "0.50, -1.00", \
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
            "0.00, 1.50", \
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
      capacitance : 5.60 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.77 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.86 ;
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
            "5.64, 6.37", \
            "4.89, 6.00" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.26, 6.86", \
            "8.68, 9.86" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.63, 6.37", \
            "4.90, 6.02" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.09, 6.73", \
            "8.59, 9.77" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.03, 4.75", \
            "5.37, 6.35" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.48, 7.06", \
            "11.69, 12.42" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.78, 4.50", \
            "4.36, 5.34" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.38, 6.98", \
            "11.72, 12.44" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.38, -2.41", \
            "-2.34, -2.36" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "1.14, 1.11", \
            "1.23, 1.22" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.35, -2.36", \
            "-2.35, -2.35" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "2.69, 2.68", \
            "2.71, 2.72" \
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
            "5.63, 6.37", \
            "4.90, 6.02" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.09, 6.73", \
            "8.59, 9.77" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.64, 6.37", \
            "4.89, 6.00" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.26, 6.86", \
            "8.68, 9.86" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.78, 4.50", \
            "4.36, 5.34" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.38, 6.98", \
            "11.72, 12.44" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.03, 4.75", \
            "5.37, 6.35" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.48, 7.06", \
            "11.69, 12.42" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 70.5062 ;
    leakage_power () {
      value : 70.5062 ;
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
      capacitance : 25.00 ;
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
      capacitance : 29.74 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 60.89 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 60.58 ;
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
            "11.04, 11.78", \
            "10.87, 11.69" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "8.02, 9.24", \
            "10.80, 11.82" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.90, 12.84", \
            "12.01, 12.95" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.58, 8.77", \
            "10.67, 11.62" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-5.93, -5.49", \
            "-13.42, -13.44" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-11.79, -11.35", \
            "-20.29, -20.41" \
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
            "11.90, 12.84", \
            "12.01, 12.95" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.58, 8.77", \
            "10.67, 11.62" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.04, 11.78", \
            "10.87, 11.69" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "8.02, 9.24", \
            "10.80, 11.82" \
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
            "10.41, 11.21", \
            "10.19, 11.10" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.56, 7.51", \
            "9.25, 10.11" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "11.05, 12.00", \
            "11.18, 12.14" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.34, 7.20", \
            "9.25, 9.99" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-11.79, -11.35", \
            "-20.29, -20.41" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-5.93, -5.49", \
            "-13.42, -13.44" \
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
            "11.05, 12.00", \
            "11.18, 12.14" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.34, 7.20", \
            "9.25, 9.99" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "10.41, 11.21", \
            "10.19, 11.10" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.56, 7.51", \
            "9.25, 10.11" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 30.7531 ;
    leakage_power () {
      value : 30.7531 ;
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
      capacitance : 21.39 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.84 ;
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
            "8.96, 9.73", \
            "9.03, 9.87" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.67, 8.09", \
            "9.32, 10.24" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "9.99, 11.01", \
            "10.43, 11.39" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.78, 8.12", \
            "9.61, 10.42" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "3.57, 3.57", \
            "3.58, 3.56" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.62, -7.61", \
            "-7.90, -7.93" \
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
            "9.99, 11.01", \
            "10.43, 11.39" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.78, 8.12", \
            "9.61, 10.42" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.96, 9.73", \
            "9.03, 9.87" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.67, 8.09", \
            "9.32, 10.24" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 14.5167 ;
    leakage_power () {
      value : 14.5167 ;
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
            "-1.00, -2.50", \
            "-0.50, -1.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, -1.50", \
            "1.00, 0.00" \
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
            "-0.50, 0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.93 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.24 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.82 ;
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
            "7.19, 7.90", \
            "6.21, 7.05" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.43, 6.35", \
            "8.23, 8.94" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.90, 8.81", \
            "7.52, 8.45" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.08, 5.94", \
            "8.31, 8.91" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.86, 5.55", \
            "5.73, 6.47" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.42, 6.13", \
            "13.45, 13.62" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.11, 5.95", \
            "5.37, 6.13" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.10, 5.77", \
            "13.43, 13.57" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.56, -2.56", \
            "-2.44, -2.45" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.60, -0.60", \
            "-0.43, -0.43" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-4.59, -4.59", \
            "-4.63, -4.62" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "5.02, 5.02", \
            "5.06, 5.07" \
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
            "7.90, 8.81", \
            "7.52, 8.45" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.08, 5.94", \
            "8.31, 8.91" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.19, 7.90", \
            "6.21, 7.05" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.43, 6.35", \
            "8.23, 8.94" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "5.11, 5.95", \
            "5.37, 6.13" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.10, 5.77", \
            "13.43, 13.57" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.86, 5.55", \
            "5.73, 6.47" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.42, 6.13", \
            "13.45, 13.62" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_1) {
    area : 617.76 ;
    cell_leakage_power : 13.5611 ;
    leakage_power () {
      value : 13.5611 ;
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
      capacitance : 6.06 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.41 ;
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
            "0.61, 0.96, 2.70, 9.70", \
            "0.43, 0.76, 2.43, 10.79" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.98, 5.97, 22.11", \
            "20.00, 20.00, 20.01, 25.56" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.73, 1.08, 2.88, 10.35", \
            "0.94, 1.27, 2.94, 11.49" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 5.91, 21.97", \
            "20.01, 20.01, 20.02, 25.56" \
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
            "0.49, 0.49, 0.49, 0.53" \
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
            "0.73, 1.08, 2.88, 10.35", \
            "0.94, 1.27, 2.94, 11.49" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.96, 5.91, 21.97", \
            "20.01, 20.01, 20.02, 25.56" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.61, 0.96, 2.70, 9.70", \
            "0.43, 0.76, 2.43, 10.79" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "5.00, 4.98, 5.97, 22.11", \
            "20.00, 20.00, 20.01, 25.56" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_2) {
    area : 848.64 ;
    cell_leakage_power : 26.5355 ;
    leakage_power () {
      value : 26.5355 ;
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
      capacitance : 11.12 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 10.02 ;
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
            "0.74, 0.93, 1.97, 6.04", \
            "0.54, 0.72, 1.62, 6.30" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.92, 5.08, 11.13", \
            "19.99, 20.00, 19.97, 20.81" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.86, 1.05, 2.11, 6.48", \
            "1.05, 1.23, 2.13, 6.84" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.92, 5.05, 10.81", \
            "20.01, 20.01, 19.98, 20.81" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.63, -0.63, -0.62, -0.54", \
            "-0.63, -0.63, -0.62, -0.60" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.54, 0.54, 0.55, 0.67", \
            "0.54, 0.54, 0.55, 0.58" \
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
            "0.86, 1.05, 2.11, 6.48", \
            "1.05, 1.23, 2.13, 6.84" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.92, 5.05, 10.81", \
            "20.01, 20.01, 19.98, 20.81" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "0.74, 0.93, 1.97, 6.04", \
            "0.54, 0.72, 1.62, 6.30" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.97, 4.92, 5.08, 11.13", \
            "19.99, 20.00, 19.97, 20.81" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_lshift_4) {
    area : 1310.40 ;
    cell_leakage_power : 50.7344 ;
    leakage_power () {
      value : 50.7344 ;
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
      capacitance : 21.32 ;
      max_transition : 20 ;
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.32 ;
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
            "1.22, 1.35, 2.03, 4.81", \
            "1.00, 1.11, 1.65, 4.45" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.96, 4.94, 7.21", \
            "19.98, 19.98, 19.94, 19.84" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.33, 1.45, 2.14, 5.06", \
            "1.46, 1.57, 2.11, 4.91" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.95, 4.93, 7.24", \
            "20.00, 19.99, 19.95, 19.85" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy_250f) {
          values ( \
            "-0.31, -0.31, -0.32, -0.26", \
            "-0.32, -0.30, -0.26, -0.24" \
          );
        }
        fall_power (ulx_energy_250f) {
          values ( \
            "0.05, 0.05, 0.04, 0.13", \
            "0.06, 0.08, 0.11, 0.13" \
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
            "1.33, 1.45, 2.14, 5.06", \
            "1.46, 1.57, 2.11, 4.91" \
          );
        }
        rise_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.95, 4.93, 7.24", \
            "20.00, 19.99, 19.95, 19.85" \
          );
        }
        cell_fall (ulx_delay_250f) {
          values ( \
            "1.22, 1.35, 2.03, 4.81", \
            "1.00, 1.11, 1.65, 4.45" \
          );
        }
        fall_transition (ulx_delay_250f) {
          values ( \
            "4.99, 4.96, 4.94, 7.21", \
            "19.98, 19.98, 19.94, 19.84" \
          );
        }
      }
    }
  }
}

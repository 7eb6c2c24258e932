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
    cell_leakage_power : 35.2300 ;
    leakage_power () {
      value : 35.2300 ;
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
      capacitance : 21.888 ;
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
      capacitance : 22.184 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 48.433 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 48.447 ;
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
            "6.30, 7.06", \
            "5.87, 6.90" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.23, 8.86", \
            "10.55, 11.84" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.23, 7.00", \
            "5.80, 6.84" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.15, 8.80", \
            "10.46, 11.76" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.81, -2.92", \
            "-4.75, -4.88" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.75, -2.86", \
            "-4.71, -4.84" \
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
            "6.23, 7.00", \
            "5.80, 6.84" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.15, 8.80", \
            "10.46, 11.76" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.30, 7.06", \
            "5.87, 6.90" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.23, 8.86", \
            "10.55, 11.84" \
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
            "5.29, 6.05", \
            "4.30, 5.42" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.27, 6.66", \
            "8.40, 9.70" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.24, 6.01", \
            "4.27, 5.40" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.15, 6.59", \
            "8.33, 9.64" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.75, -2.86", \
            "-4.71, -4.84" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.81, -2.92", \
            "-4.75, -4.88" \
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
            "5.24, 6.01", \
            "4.27, 5.40" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.15, 6.59", \
            "8.33, 9.64" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.29, 6.05", \
            "4.30, 5.42" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.27, 6.66", \
            "8.40, 9.70" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.5956 ;
    leakage_power () {
      value : 15.5956 ;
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
      capacitance : 18.249 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 18.398 ;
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
            "6.35, 7.08", \
            "6.94, 7.96" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.19, 7.68", \
            "9.55, 10.72" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.39, 7.13", \
            "7.05, 8.07" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.14, 7.66", \
            "9.72, 10.88" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.62, -0.64", \
            "-0.59, -0.60" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.19, -1.21", \
            "-1.19, -1.21" \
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
            "6.39, 7.13", \
            "7.05, 8.07" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.14, 7.66", \
            "9.72, 10.88" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.35, 7.08", \
            "6.94, 7.96" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.19, 7.68", \
            "9.55, 10.72" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 7.1479 ;
    leakage_power () {
      value : 7.1479 ;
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
      capacitance : 4.410 ;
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
      capacitance : 5.161 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.544 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.656 ;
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
            "4.91, 5.66", \
            "3.98, 5.14" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.93, 6.52", \
            "8.30, 9.57" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.89, 5.65", \
            "3.97, 5.14" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.81, 6.44", \
            "8.23, 9.51" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.75, 4.47", \
            "4.95, 5.95" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.23, 6.80", \
            "11.52, 12.26" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.46, 4.21", \
            "3.86, 4.86" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.16, 6.76", \
            "11.55, 12.28" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.13, 0.12", \
            "0.14, 0.13" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.19, 0.17", \
            "0.21, 0.21" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.03, -0.04", \
            "-0.03, -0.03" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.18, 0.17", \
            "0.19, 0.19" \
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
            "4.89, 5.65", \
            "3.97, 5.14" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.81, 6.44", \
            "8.23, 9.51" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.91, 5.66", \
            "3.98, 5.14" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.93, 6.52", \
            "8.30, 9.57" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.46, 4.21", \
            "3.86, 4.86" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.16, 6.76", \
            "11.55, 12.28" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.75, 4.47", \
            "4.95, 5.95" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.23, 6.80", \
            "11.52, 12.26" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 74.4584 ;
    leakage_power () {
      value : 74.4584 ;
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
      capacitance : 22.629 ;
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
      capacitance : 26.646 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 58.981 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 59.293 ;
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
            "7.00, 7.65", \
            "5.85, 6.56" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.10, 7.22", \
            "8.61, 9.45" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.94, 7.62", \
            "5.79, 6.52" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.76, 6.89", \
            "8.46, 9.26" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-7.27, -6.88", \
            "-13.09, -12.78" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.29, -6.90", \
            "-13.07, -12.77" \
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
            "6.94, 7.62", \
            "5.79, 6.52" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.76, 6.89", \
            "8.46, 9.26" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.00, 7.65", \
            "5.85, 6.56" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.10, 7.22", \
            "8.61, 9.45" \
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
            "6.02, 6.69", \
            "4.74, 5.49" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.76, 5.66", \
            "7.57, 8.21" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.99, 6.69", \
            "4.74, 5.50" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.57, 5.46", \
            "7.47, 8.10" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-7.29, -6.90", \
            "-13.07, -12.77" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.27, -6.88", \
            "-13.09, -12.78" \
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
            "5.99, 6.69", \
            "4.74, 5.50" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.57, 5.46", \
            "7.47, 8.10" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.02, 6.69", \
            "4.74, 5.49" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.76, 5.66", \
            "7.57, 8.21" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 32.4373 ;
    leakage_power () {
      value : 32.4373 ;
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
      capacitance : 20.953 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.583 ;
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
            "6.75, 7.49", \
            "6.42, 7.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.16, 6.49", \
            "8.06, 8.85" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.94, 7.67", \
            "6.72, 7.51" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.41, 6.75", \
            "8.59, 9.33" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.48, -0.48", \
            "-0.50, -0.51" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.83, -1.84", \
            "-1.95, -1.96" \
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
            "6.94, 7.67", \
            "6.72, 7.51" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.41, 6.75", \
            "8.59, 9.33" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.75, 7.49", \
            "6.42, 7.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.16, 6.49", \
            "8.06, 8.85" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 15.2602 ;
    leakage_power () {
      value : 15.2602 ;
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
      capacitance : 4.358 ;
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
      capacitance : 6.188 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.932 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.615 ;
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
            "5.40, 6.05", \
            "3.96, 4.73" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.07, 4.87", \
            "7.22, 7.82" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.46, 6.14", \
            "4.19, 4.95" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.92, 4.74", \
            "7.25, 7.83" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.02, 4.63", \
            "5.33, 5.91" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.20, 4.78", \
            "10.85, 10.94" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.41, 4.04", \
            "2.86, 3.44" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.10, 4.66", \
            "10.90, 10.99" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.06, -0.06", \
            "-0.03, -0.04" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.00, -0.01", \
            "0.03, 0.03" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.17, -0.17", \
            "-0.18, -0.18" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.33, 0.33", \
            "0.34, 0.35" \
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
            "5.46, 6.14", \
            "4.19, 4.95" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.92, 4.74", \
            "7.25, 7.83" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.40, 6.05", \
            "3.96, 4.73" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.07, 4.87", \
            "7.22, 7.82" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.41, 4.04", \
            "2.86, 3.44" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.10, 4.66", \
            "10.90, 10.99" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.02, 4.63", \
            "5.33, 5.91" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.20, 4.78", \
            "10.85, 10.94" \
          );
        }
      }
    }
  }
}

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
    cell_leakage_power : 35.2190 ;
    leakage_power () {
      value : 35.2190 ;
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
      capacitance : 22.021 ;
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
      capacitance : 22.317 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 49.896 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 49.910 ;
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
            "6.48, 7.24", \
            "5.99, 7.04" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.38, 8.98", \
            "10.86, 12.16" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.41, 7.18", \
            "5.92, 6.97" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.31, 8.93", \
            "10.76, 12.07" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.72, -2.82", \
            "-4.73, -4.86" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.66, -2.76", \
            "-4.69, -4.82" \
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
            "6.41, 7.18", \
            "5.92, 6.97" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.31, 8.93", \
            "10.76, 12.07" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.48, 7.24", \
            "5.99, 7.04" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.38, 8.98", \
            "10.86, 12.16" \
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
            "5.45, 6.23", \
            "4.39, 5.53" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.44, 6.83", \
            "8.64, 9.95" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.40, 6.18", \
            "4.36, 5.50" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.33, 6.76", \
            "8.59, 9.90" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.66, -2.76", \
            "-4.69, -4.82" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.72, -2.82", \
            "-4.73, -4.86" \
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
            "5.40, 6.18", \
            "4.36, 5.50" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.33, 6.76", \
            "8.59, 9.90" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.45, 6.23", \
            "4.39, 5.53" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.44, 6.83", \
            "8.64, 9.95" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.6313 ;
    leakage_power () {
      value : 15.6313 ;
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
      capacitance : 18.881 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.031 ;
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
            "6.55, 7.29", \
            "7.05, 8.09" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.34, 7.83", \
            "9.82, 10.98" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.59, 7.33", \
            "7.19, 8.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.30, 7.81", \
            "10.00, 11.16" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.67, -0.68", \
            "-0.63, -0.64" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.18, -1.19", \
            "-1.17, -1.18" \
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
            "6.59, 7.33", \
            "7.19, 8.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.30, 7.81", \
            "10.00, 11.16" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.55, 7.29", \
            "7.05, 8.09" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.34, 7.83", \
            "9.82, 10.98" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 7.1559 ;
    leakage_power () {
      value : 7.1559 ;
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
      capacitance : 4.482 ;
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
      capacitance : 5.233 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.801 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.962 ;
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
            "5.05, 5.80", \
            "4.06, 5.23" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.03, 6.62", \
            "8.52, 9.79" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.03, 5.79", \
            "4.05, 5.23" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.90, 6.53", \
            "8.45, 9.73" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.83, 4.56", \
            "5.01, 6.02" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.31, 6.88", \
            "11.86, 12.59" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.55, 4.30", \
            "3.96, 4.96" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.28, 6.85", \
            "11.90, 12.62" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.17, 0.16", \
            "0.17, 0.16" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.21, 0.20", \
            "0.23, 0.23" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.05, -0.05", \
            "-0.04, -0.04" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.16, 0.16", \
            "0.17, 0.17" \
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
            "5.03, 5.79", \
            "4.05, 5.23" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.90, 6.53", \
            "8.45, 9.73" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.05, 5.80", \
            "4.06, 5.23" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.03, 6.62", \
            "8.52, 9.79" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.55, 4.30", \
            "3.96, 4.96" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.28, 6.85", \
            "11.90, 12.62" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.83, 4.56", \
            "5.01, 6.02" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.31, 6.88", \
            "11.86, 12.59" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 74.4669 ;
    leakage_power () {
      value : 74.4669 ;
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
      capacitance : 22.516 ;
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
      capacitance : 26.540 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 60.389 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 60.807 ;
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
            "7.20, 7.86", \
            "6.01, 6.74" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.23, 7.35", \
            "8.93, 9.79" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.14, 7.82", \
            "5.95, 6.69" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.89, 7.01", \
            "8.78, 9.60" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-7.17, -6.78", \
            "-12.80, -12.50" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.19, -6.80", \
            "-12.78, -12.48" \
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
            "7.14, 7.82", \
            "5.95, 6.69" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.89, 7.01", \
            "8.78, 9.60" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.20, 7.86", \
            "6.01, 6.74" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.23, 7.35", \
            "8.93, 9.79" \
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
            "6.20, 6.89", \
            "4.86, 5.64" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.89, 5.79", \
            "7.83, 8.49" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.16, 6.87", \
            "4.86, 5.64" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.70, 5.59", \
            "7.74, 8.38" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-7.19, -6.80", \
            "-12.78, -12.48" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.17, -6.78", \
            "-12.80, -12.50" \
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
            "6.16, 6.87", \
            "4.86, 5.64" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.70, 5.59", \
            "7.74, 8.38" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.20, 6.89", \
            "4.86, 5.64" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.89, 5.79", \
            "7.83, 8.49" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 32.5585 ;
    leakage_power () {
      value : 32.5585 ;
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
      capacitance : 21.148 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 21.135 ;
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
            "6.95, 7.69", \
            "6.53, 7.34" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.27, 6.60", \
            "8.35, 9.16" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.12, 7.86", \
            "6.84, 7.64" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.53, 6.86", \
            "8.94, 9.69" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.49, -0.49", \
            "-0.51, -0.51" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.77, -1.77", \
            "-1.89, -1.89" \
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
            "7.12, 7.86", \
            "6.84, 7.64" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.53, 6.86", \
            "8.94, 9.69" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.95, 7.69", \
            "6.53, 7.34" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.27, 6.60", \
            "8.35, 9.16" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 15.2999 ;
    leakage_power () {
      value : 15.2999 ;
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
      capacitance : 4.304 ;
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
            "-0.50, -2.00", \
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
            "1.00, 2.50", \
            "-0.50, 0.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.134 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.179 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.893 ;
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
            "5.53, 6.20", \
            "4.04, 4.83" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.17, 4.97", \
            "7.48, 8.10" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.60, 6.30", \
            "4.28, 5.07" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.02, 4.84", \
            "7.51, 8.11" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.09, 4.72", \
            "5.39, 5.98" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.30, 4.88", \
            "11.23, 11.32" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.50, 4.15", \
            "2.97, 3.57" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.20, 4.76", \
            "11.28, 11.37" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.02, -0.02", \
            "-0.00, -0.00" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.02, 0.01", \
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
            "0.32, 0.32", \
            "0.33, 0.33" \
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
            "5.60, 6.30", \
            "4.28, 5.07" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.02, 4.84", \
            "7.51, 8.11" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.53, 6.20", \
            "4.04, 4.83" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.17, 4.97", \
            "7.48, 8.10" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.50, 4.15", \
            "2.97, 3.57" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.20, 4.76", \
            "11.28, 11.37" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.09, 4.72", \
            "5.39, 5.98" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.30, 4.88", \
            "11.23, 11.32" \
          );
        }
      }
    }
  }
}

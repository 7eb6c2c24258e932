/*
 * ulvex_hbt_typ_m40C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_typ, -40 C.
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
library (ulvex_hbt_typ_m40C) {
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
  operating_conditions (hbt_typ_m40C) {
    process : 1 ;
    temperature : -40 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_typ_m40C ;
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
    cell_leakage_power : 35.3563 ;
    leakage_power () {
      value : 35.3563 ;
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
      capacitance : 21.575 ;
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
      capacitance : 21.869 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 44.956 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 44.968 ;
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
            "5.34, 6.07", \
            "5.13, 6.10" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.79, 8.54", \
            "9.18, 10.45" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.29, 6.03", \
            "5.08, 6.04" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.74, 8.49", \
            "9.12, 10.39" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.48, -2.55", \
            "-4.24, -4.34" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.43, -2.50", \
            "-4.21, -4.31" \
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
            "5.29, 6.03", \
            "5.08, 6.04" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.74, 8.49", \
            "9.12, 10.39" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.34, 6.07", \
            "5.13, 6.10" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.79, 8.54", \
            "9.18, 10.45" \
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
            "4.38, 5.09", \
            "3.69, 4.74" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.63, 6.15", \
            "7.15, 8.48" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.34, 5.07", \
            "3.67, 4.73" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.53, 6.10", \
            "7.08, 8.42" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.43, -2.50", \
            "-4.21, -4.31" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.48, -2.55", \
            "-4.24, -4.34" \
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
            "4.34, 5.07", \
            "3.67, 4.73" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.53, 6.10", \
            "7.08, 8.42" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.38, 5.09", \
            "3.69, 4.74" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.63, 6.15", \
            "7.15, 8.48" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.3985 ;
    leakage_power () {
      value : 15.3985 ;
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
      capacitance : 16.368 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 16.518 ;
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
            "5.36, 6.07", \
            "6.36, 7.34" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.72, 7.34", \
            "8.34, 9.55" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.50, 6.20", \
            "6.50, 7.46" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.64, 7.28", \
            "8.28, 9.51" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.51, -0.54", \
            "-0.51, -0.54" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.66, -1.69", \
            "-1.68, -1.70" \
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
            "5.50, 6.20", \
            "6.50, 7.46" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.64, 7.28", \
            "8.28, 9.51" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.36, 6.07", \
            "6.36, 7.34" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.72, 7.34", \
            "8.34, 9.55" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 7.1031 ;
    leakage_power () {
      value : 7.1031 ;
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
      capacitance : 4.259 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, -0.50", \
            "2.00, 1.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.50, -0.50", \
            "1.50, 1.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.00, 1.00", \
            "-1.50, -0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "0.00, 1.00", \
            "-1.00, -0.50" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.008 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 4.878 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.928 ;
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
            "4.12, 4.85", \
            "3.44, 4.53" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.54, 6.23", \
            "7.14, 8.44" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.09, 4.83", \
            "3.43, 4.53" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.43, 6.15", \
            "7.08, 8.38" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.38, 4.12", \
            "4.67, 5.63" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.86, 6.53", \
            "9.49, 10.31" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.05, 3.80", \
            "3.40, 4.36" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.75, 6.46", \
            "9.48, 10.30" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.00, -0.02", \
            "0.03, 0.02" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.07, 0.05", \
            "0.10, 0.10" \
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
            "4.09, 4.83", \
            "3.43, 4.53" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.43, 6.15", \
            "7.08, 8.38" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.12, 4.85", \
            "3.44, 4.53" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.54, 6.23", \
            "7.14, 8.44" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.05, 3.80", \
            "3.40, 4.36" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.75, 6.46", \
            "9.48, 10.30" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.38, 4.12", \
            "4.67, 5.63" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.86, 6.53", \
            "9.49, 10.31" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 74.6532 ;
    leakage_power () {
      value : 74.6532 ;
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
      capacitance : 22.734 ;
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
      capacitance : 26.753 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 56.402 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 56.871 ;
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
            "5.75, 6.35", \
            "4.70, 5.32" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.47, 6.64", \
            "6.94, 7.69" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.71, 6.33", \
            "4.65, 5.27" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.12, 6.30", \
            "6.81, 7.52" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-12.31, -11.91", \
            "-16.69, -16.64" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-12.33, -11.92", \
            "-16.69, -16.65" \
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
            "5.71, 6.33", \
            "4.65, 5.27" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.12, 6.30", \
            "6.81, 7.52" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.75, 6.35", \
            "4.70, 5.32" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.47, 6.64", \
            "6.94, 7.69" \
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
            "4.88, 5.47", \
            "3.78, 4.42" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.01, 4.98", \
            "6.09, 6.64" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.86, 5.48", \
            "3.80, 4.44" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.82, 4.79", \
            "6.00, 6.53" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-12.33, -11.92", \
            "-16.69, -16.65" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-12.31, -11.91", \
            "-16.69, -16.64" \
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
            "4.86, 5.48", \
            "3.80, 4.44" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.82, 4.79", \
            "6.00, 6.53" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.88, 5.47", \
            "3.78, 4.42" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.01, 4.98", \
            "6.09, 6.64" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 31.8035 ;
    leakage_power () {
      value : 31.8035 ;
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
      capacitance : 19.115 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 18.739 ;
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
            "5.53, 6.18", \
            "5.56, 6.24" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.56, 5.88", \
            "6.51, 7.24" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.86, 6.50", \
            "6.03, 6.72" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.84, 6.18", \
            "6.71, 7.41" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.60, -0.62", \
            "-0.65, -0.66" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.63, -2.64", \
            "-2.73, -2.74" \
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
            "5.86, 6.50", \
            "6.03, 6.72" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.84, 6.18", \
            "6.71, 7.41" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.53, 6.18", \
            "5.56, 6.24" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.56, 5.88", \
            "6.51, 7.24" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 15.0449 ;
    leakage_power () {
      value : 15.0449 ;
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
      capacitance : 4.426 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.00, -1.00", \
            "1.50, 1.00" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "-0.50, -1.50", \
            "1.50, 0.50" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : hold_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, 1.50", \
            "-1.00, -0.50" \
          );
        }
        fall_constraint (ulx_cons) {
          values ( \
            "1.00, 2.00", \
            "-1.00, 0.00" \
          );
        }
      }
    }
    pin (DN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.256 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.407 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.034 ;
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
            "4.45, 5.02", \
            "3.22, 3.85" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.50, 4.28", \
            "5.75, 6.25" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.47, 5.06", \
            "3.36, 3.99" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.39, 4.14", \
            "5.85, 6.31" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.56, 4.11", \
            "5.01, 5.50" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.61, 4.19", \
            "8.61, 8.68" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "2.86, 3.43", \
            "2.18, 2.66" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.54, 4.10", \
            "8.65, 8.72" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.19, -0.19", \
            "-0.15, -0.15" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.08, -0.09", \
            "-0.07, -0.07" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.19, -0.20", \
            "-0.20, -0.20" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.33, 0.32", \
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
            "4.47, 5.06", \
            "3.36, 3.99" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.39, 4.14", \
            "5.85, 6.31" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.45, 5.02", \
            "3.22, 3.85" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.50, 4.28", \
            "5.75, 6.25" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "2.86, 3.43", \
            "2.18, 2.66" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.54, 4.10", \
            "8.65, 8.72" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.56, 4.11", \
            "5.01, 5.50" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.61, 4.19", \
            "8.61, 8.68" \
          );
        }
      }
    }
  }
}

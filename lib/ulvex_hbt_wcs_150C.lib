/*
 * ulvex_hbt_wcs_150C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_wcs, 150 C (reported only: outside the checked -40..125 C range).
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
library (ulvex_hbt_wcs_150C) {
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
  operating_conditions (hbt_wcs_150C) {
    process : 1 ;
    temperature : 150 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_wcs_150C ;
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
    cell_leakage_power : 34.6350 ;
    leakage_power () {
      value : 34.6350 ;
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
      capacitance : 22.924 ;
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
      capacitance : 23.220 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 53.042 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 53.061 ;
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
            "7.27, 8.05", \
            "6.73, 7.78" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.99, 9.54", \
            "11.68, 12.95" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.19, 7.98", \
            "6.66, 7.72" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.91, 9.48", \
            "11.57, 12.84" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.40, -2.48", \
            "-4.94, -5.09" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.35, -2.42", \
            "-4.91, -5.07" \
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
            "7.19, 7.98", \
            "6.66, 7.72" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.91, 9.48", \
            "11.57, 12.84" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.27, 8.05", \
            "6.73, 7.78" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.99, 9.54", \
            "11.68, 12.95" \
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
            "6.20, 7.01", \
            "5.11, 6.25" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.13, 7.48", \
            "9.46, 10.74" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.14, 6.96", \
            "5.08, 6.23" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.00, 7.41", \
            "9.39, 10.68" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.35, -2.42", \
            "-4.91, -5.07" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.40, -2.48", \
            "-4.94, -5.09" \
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
            "6.14, 6.96", \
            "5.08, 6.23" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.00, 7.41", \
            "9.39, 10.68" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.20, 7.01", \
            "5.11, 6.25" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.13, 7.48", \
            "9.46, 10.74" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.6624 ;
    leakage_power () {
      value : 15.6624 ;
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
      capacitance : 20.309 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 20.460 ;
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
            "7.40, 8.16", \
            "7.83, 8.88" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.09, 8.55", \
            "10.75, 11.89" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.45, 8.21", \
            "8.00, 9.03" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.05, 8.53", \
            "10.95, 12.08" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.80, -0.80", \
            "-0.76, -0.77" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.30, -1.30", \
            "-1.29, -1.30" \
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
            "7.45, 8.21", \
            "8.00, 9.03" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.05, 8.53", \
            "10.95, 12.08" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.40, 8.16", \
            "7.83, 8.88" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.09, 8.55", \
            "10.75, 11.89" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 7.1196 ;
    leakage_power () {
      value : 7.1196 ;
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
      capacitance : 4.944 ;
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
            "-1.00, 0.00" \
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
      capacitance : 5.695 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.425 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.611 ;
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
            "5.74, 6.50", \
            "4.73, 5.91" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.52, 7.07", \
            "9.27, 10.51" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.72, 6.50", \
            "4.73, 5.91" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.39, 6.97", \
            "9.21, 10.45" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.25, 4.98", \
            "5.52, 6.53" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.74, 7.28", \
            "12.74, 13.45" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.98, 4.71", \
            "4.45, 5.46" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.68, 7.24", \
            "12.80, 13.50" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.24, 0.22", \
            "0.23, 0.22" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.27, 0.26", \
            "0.28, 0.28" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.06, -0.06", \
            "-0.05, -0.05" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.15, 0.15", \
            "0.16, 0.16" \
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
            "5.72, 6.50", \
            "4.73, 5.91" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.39, 6.97", \
            "9.21, 10.45" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.74, 6.50", \
            "4.73, 5.91" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.52, 7.07", \
            "9.27, 10.51" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.98, 4.71", \
            "4.45, 5.46" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.68, 7.24", \
            "12.80, 13.50" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.25, 4.98", \
            "5.52, 6.53" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.74, 7.28", \
            "12.74, 13.45" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 73.0849 ;
    leakage_power () {
      value : 73.0849 ;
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
      capacitance : 23.268 ;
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
            "-0.50" \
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
            "1.00" \
          );
        }
      }
      timing () {
        related_pin : "CK" ;
        timing_type : setup_rising ;
        rise_constraint (scalar) {
          values ( \
            "-0.50" \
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
            "1.00" \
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
      capacitance : 27.282 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 63.189 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 63.331 ;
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
            "8.21, 8.91", \
            "7.08, 7.85" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.69, 7.76", \
            "9.79, 10.68" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.14, 8.87", \
            "7.03, 7.81" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.38, 7.46", \
            "9.63, 10.48" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.43, -6.07", \
            "-12.67, -12.40" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.45, -6.09", \
            "-12.65, -12.39" \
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
            "8.14, 8.87", \
            "7.03, 7.81" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.38, 7.46", \
            "9.63, 10.48" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.21, 8.91", \
            "7.08, 7.85" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.69, 7.76", \
            "9.79, 10.68" \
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
            "7.14, 7.89", \
            "5.85, 6.68" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.43, 6.31", \
            "8.62, 9.28" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.10, 7.87", \
            "5.85, 6.69" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.26, 6.13", \
            "8.53, 9.17" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-6.45, -6.09", \
            "-12.65, -12.39" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-6.43, -6.07", \
            "-12.67, -12.40" \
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
            "7.10, 7.87", \
            "5.85, 6.69" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.26, 6.13", \
            "8.53, 9.17" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.14, 7.89", \
            "5.85, 6.68" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.43, 6.31", \
            "8.62, 9.28" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 32.7178 ;
    leakage_power () {
      value : 32.7178 ;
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
      capacitance : 23.026 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 22.658 ;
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
            "7.97, 8.78", \
            "7.49, 8.35" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.79, 7.11", \
            "9.35, 10.14" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "8.12, 8.91", \
            "7.76, 8.60" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.05, 7.37", \
            "9.98, 10.71" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.89, -0.88", \
            "-0.97, -0.98" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.18, -2.18", \
            "-2.40, -2.40" \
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
            "8.12, 8.91", \
            "7.76, 8.60" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.05, 7.37", \
            "9.98, 10.71" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.97, 8.78", \
            "7.49, 8.35" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.79, 7.11", \
            "9.35, 10.14" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 15.3178 ;
    leakage_power () {
      value : 15.3178 ;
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
      capacitance : 4.667 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-0.50, -2.00", \
            "0.50, 0.00" \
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
            "0.00, 0.50" \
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
      capacitance : 6.495 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.807 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 9.506 ;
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
            "6.35, 7.07", \
            "4.89, 5.72" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.56, 5.36", \
            "8.30, 8.92" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.43, 7.18", \
            "5.15, 5.99" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.42, 5.22", \
            "8.32, 8.92" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.61, 5.27", \
            "5.95, 6.61" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.65, 5.25", \
            "12.07, 12.17" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.03, 4.72", \
            "3.57, 4.22" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.52, 5.11", \
            "12.12, 12.22" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.07, 0.07", \
            "0.08, 0.08" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.11, 0.11", \
            "0.14, 0.14" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.20, -0.20", \
            "-0.21, -0.21" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.33, 0.33", \
            "0.34, 0.34" \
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
            "6.43, 7.18", \
            "5.15, 5.99" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.42, 5.22", \
            "8.32, 8.92" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.35, 7.07", \
            "4.89, 5.72" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.56, 5.36", \
            "8.30, 8.92" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.03, 4.72", \
            "3.57, 4.22" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.52, 5.11", \
            "12.12, 12.22" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.61, 5.27", \
            "5.95, 6.61" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.65, 5.25", \
            "12.07, 12.17" \
          );
        }
      }
    }
  }
}

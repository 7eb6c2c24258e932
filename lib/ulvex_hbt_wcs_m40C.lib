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
    cell_leakage_power : 35.1621 ;
    leakage_power () {
      value : 35.1621 ;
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
      capacitance : 22.420 ;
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
      capacitance : 22.711 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 46.917 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 46.931 ;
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
            "5.94, 6.68", \
            "5.70, 6.68" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.16, 8.88", \
            "10.00, 11.24" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.88, 6.63", \
            "5.64, 6.63" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.11, 8.84", \
            "9.93, 11.17" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.18, -2.26", \
            "-4.43, -4.55" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.14, -2.21", \
            "-4.42, -4.54" \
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
            "5.88, 6.63", \
            "5.64, 6.63" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.11, 8.84", \
            "9.93, 11.17" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.94, 6.68", \
            "5.70, 6.68" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.16, 8.88", \
            "10.00, 11.24" \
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
            "4.95, 5.69", \
            "4.22, 5.30" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.07, 6.54", \
            "7.96, 9.29" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.91, 5.66", \
            "4.19, 5.28" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.97, 6.49", \
            "7.89, 9.22" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.14, -2.21", \
            "-4.42, -4.54" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.18, -2.26", \
            "-4.43, -4.55" \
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
            "4.91, 5.66", \
            "4.19, 5.28" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.97, 6.49", \
            "7.89, 9.22" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.95, 5.69", \
            "4.22, 5.30" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.07, 6.54", \
            "7.96, 9.29" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.5290 ;
    leakage_power () {
      value : 15.5290 ;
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
      capacitance : 17.165 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 17.316 ;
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
            "6.02, 6.74", \
            "6.98, 7.98" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.28, 7.87", \
            "9.30, 10.50" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.14, 6.86", \
            "7.11, 8.11" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.20, 7.81", \
            "9.30, 10.51" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.67, -0.70", \
            "-0.69, -0.72" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.77, -1.80", \
            "-1.80, -1.83" \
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
            "6.14, 6.86", \
            "7.11, 8.11" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.20, 7.81", \
            "9.30, 10.51" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.02, 6.74", \
            "6.98, 7.98" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.28, 7.87", \
            "9.30, 10.50" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 7.0874 ;
    leakage_power () {
      value : 7.0874 ;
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
      capacitance : 4.682 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, -0.50", \
            "1.50, 1.00" \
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
            "-1.00, -0.50" \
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
      capacitance : 5.431 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.263 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.313 ;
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
            "4.67, 5.41", \
            "3.96, 5.07" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.96, 6.62", \
            "7.95, 9.23" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.64, 5.39", \
            "3.95, 5.07" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.84, 6.53", \
            "7.89, 9.17" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.73, 4.46", \
            "5.09, 6.07" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.26, 6.90", \
            "10.59, 11.37" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.40, 4.15", \
            "3.80, 4.78" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.15, 6.82", \
            "10.59, 11.35" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.03, 0.01", \
            "0.06, 0.05" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.10, 0.09", \
            "0.14, 0.13" \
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
            "0.19, 0.18", \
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
            "4.64, 5.39", \
            "3.95, 5.07" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.84, 6.53", \
            "7.89, 9.17" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.67, 5.41", \
            "3.96, 5.07" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.96, 6.62", \
            "7.95, 9.23" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.40, 4.15", \
            "3.80, 4.78" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.15, 6.82", \
            "10.59, 11.35" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.73, 4.46", \
            "5.09, 6.07" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.26, 6.90", \
            "10.59, 11.37" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 74.9270 ;
    leakage_power () {
      value : 74.9270 ;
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
      capacitance : 23.536 ;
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
      capacitance : 27.553 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 58.341 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 58.756 ;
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
            "6.55, 7.19", \
            "5.51, 6.16" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.73, 6.87", \
            "7.80, 8.53" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.50, 7.17", \
            "5.47, 6.13" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.40, 6.55", \
            "7.69, 8.38" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-10.09, -9.41", \
            "-19.02, -19.02" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-10.13, -9.44", \
            "-19.04, -19.04" \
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
            "6.50, 7.17", \
            "5.47, 6.13" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.40, 6.55", \
            "7.69, 8.38" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.55, 7.19", \
            "5.51, 6.16" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.73, 6.87", \
            "7.80, 8.53" \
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
            "5.63, 6.26", \
            "4.52, 5.21" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.38, 5.28", \
            "6.97, 7.52" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.61, 6.26", \
            "4.54, 5.23" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.22, 5.09", \
            "6.88, 7.41" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-10.13, -9.44", \
            "-19.04, -19.04" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-10.09, -9.41", \
            "-19.02, -19.02" \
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
            "5.61, 6.26", \
            "4.54, 5.23" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.22, 5.09", \
            "6.88, 7.41" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.63, 6.26", \
            "4.52, 5.21" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.38, 5.28", \
            "6.97, 7.52" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 32.4000 ;
    leakage_power () {
      value : 32.4000 ;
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
      capacitance : 19.967 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.569 ;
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
            "6.35, 7.06", \
            "6.30, 7.03" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.98, 6.31", \
            "7.53, 8.24" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.67, 7.38", \
            "6.73, 7.46" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.26, 6.61", \
            "7.82, 8.48" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-1.25, -1.27", \
            "-1.44, -1.46" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-3.29, -3.29", \
            "-3.58, -3.59" \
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
            "6.67, 7.38", \
            "6.73, 7.46" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.26, 6.61", \
            "7.82, 8.48" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.35, 7.06", \
            "6.30, 7.03" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.98, 6.31", \
            "7.53, 8.24" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 15.1845 ;
    leakage_power () {
      value : 15.1845 ;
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
      capacitance : 4.828 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-0.50, -1.50", \
            "1.50, 0.50" \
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
            "-1.00, 0.00" \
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
      capacitance : 6.657 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.793 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.418 ;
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
            "5.15, 5.77", \
            "3.91, 4.60" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.87, 4.61", \
            "6.64, 7.17" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.17, 5.81", \
            "4.07, 4.76" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.75, 4.48", \
            "6.75, 7.24" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "4.01, 4.60", \
            "5.51, 6.05" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.97, 4.54", \
            "9.69, 9.77" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.32, 3.93", \
            "2.69, 3.23" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.88, 4.42", \
            "9.72, 9.80" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.27, -0.28", \
            "-0.81, -0.82" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.15, -0.16", \
            "-0.70, -0.71" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.20, -0.20", \
            "-0.22, -0.22" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.35, 0.35", \
            "0.36, 0.36" \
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
            "5.17, 5.81", \
            "4.07, 4.76" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.75, 4.48", \
            "6.75, 7.24" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.15, 5.77", \
            "3.91, 4.60" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.87, 4.61", \
            "6.64, 7.17" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.32, 3.93", \
            "2.69, 3.23" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.88, 4.42", \
            "9.72, 9.80" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.01, 4.60", \
            "5.51, 6.05" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.97, 4.54", \
            "9.69, 9.77" \
          );
        }
      }
    }
  }
}

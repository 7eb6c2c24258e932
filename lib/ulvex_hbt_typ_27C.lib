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
    cell_leakage_power : 35.3036 ;
    leakage_power () {
      value : 35.3036 ;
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
      capacitance : 21.703 ;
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
      capacitance : 21.997 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 45.276 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 45.290 ;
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
            "5.71, 6.44", \
            "5.45, 6.43" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.87, 8.57", \
            "9.61, 10.87" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.64, 6.39", \
            "5.38, 6.37" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.81, 8.53", \
            "9.54, 10.81" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.72, -2.81", \
            "-4.61, -4.72" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.67, -2.76", \
            "-4.57, -4.69" \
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
            "5.64, 6.39", \
            "5.38, 6.37" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.81, 8.53", \
            "9.54, 10.81" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.71, 6.44", \
            "5.45, 6.43" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.87, 8.57", \
            "9.61, 10.87" \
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
            "4.74, 5.46", \
            "3.97, 5.04" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.80, 6.25", \
            "7.57, 8.89" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.70, 5.43", \
            "3.94, 5.02" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.70, 6.20", \
            "7.50, 8.83" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-2.67, -2.76", \
            "-4.57, -4.69" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.72, -2.81", \
            "-4.61, -4.72" \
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
            "4.70, 5.43", \
            "3.94, 5.02" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.70, 6.20", \
            "7.50, 8.83" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.74, 5.46", \
            "3.97, 5.04" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.80, 6.25", \
            "7.57, 8.89" \
          );
        }
      }
    }
  }
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 15.4699 ;
    leakage_power () {
      value : 15.4699 ;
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
      capacitance : 16.597 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 16.747 ;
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
            "5.73, 6.43", \
            "6.59, 7.58" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.81, 7.39", \
            "8.73, 9.92" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.81, 6.52", \
            "6.70, 7.68" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.75, 7.34", \
            "8.77, 9.98" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.49, -0.52", \
            "-0.48, -0.51" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-1.38, -1.41", \
            "-1.40, -1.43" \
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
            "5.81, 6.52", \
            "6.70, 7.68" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.75, 7.34", \
            "8.77, 9.98" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.73, 6.43", \
            "6.59, 7.58" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.81, 7.39", \
            "8.73, 9.92" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 7.1202 ;
    leakage_power () {
      value : 7.1202 ;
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
      capacitance : 4.330 ;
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
            "-1.00, -0.50" \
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
      capacitance : 5.080 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 4.931 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.980 ;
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
            "4.44, 5.17", \
            "3.69, 4.81" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.65, 6.31", \
            "7.54, 8.83" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.41, 5.15", \
            "3.68, 4.81" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.52, 6.22", \
            "7.48, 8.76" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.51, 4.24", \
            "4.76, 5.74" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.97, 6.60", \
            "10.24, 11.03" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.20, 3.94", \
            "3.57, 4.55" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.88, 6.54", \
            "10.25, 11.02" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.02, -0.00", \
            "0.05, 0.04" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.09, 0.08", \
            "0.13, 0.13" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.01, -0.02", \
            "-0.01, -0.01" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.20, 0.19", \
            "0.20, 0.20" \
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
            "4.41, 5.15", \
            "3.68, 4.81" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.52, 6.22", \
            "7.48, 8.76" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.44, 5.17", \
            "3.69, 4.81" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.65, 6.31", \
            "7.54, 8.83" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.20, 3.94", \
            "3.57, 4.55" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.88, 6.54", \
            "10.25, 11.02" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.51, 4.24", \
            "4.76, 5.74" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.97, 6.60", \
            "10.24, 11.03" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_demux2) {
    area : 6907.68 ;
    cell_leakage_power : 74.5502 ;
    leakage_power () {
      value : 74.5502 ;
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
      capacitance : 22.773 ;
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
      capacitance : 26.792 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 56.674 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 57.147 ;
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
            "6.25, 6.86", \
            "5.19, 5.84" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.69, 6.83", \
            "7.53, 8.30" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.20, 6.83", \
            "5.14, 5.80" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.34, 6.49", \
            "7.39, 8.13" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-7.78, -7.49", \
            "-13.92, -13.62" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.81, -7.51", \
            "-13.91, -13.62" \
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
            "6.20, 6.83", \
            "5.14, 5.80" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.34, 6.49", \
            "7.39, 8.13" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.25, 6.86", \
            "5.19, 5.84" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.69, 6.83", \
            "7.53, 8.30" \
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
            "5.34, 5.96", \
            "4.20, 4.88" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.28, 5.21", \
            "6.63, 7.21" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.32, 5.96", \
            "4.22, 4.90" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.10, 5.02", \
            "6.53, 7.10" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-7.81, -7.51", \
            "-13.91, -13.62" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-7.78, -7.49", \
            "-13.92, -13.62" \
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
            "5.32, 5.96", \
            "4.22, 4.90" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.10, 5.02", \
            "6.53, 7.10" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.34, 5.96", \
            "4.20, 4.88" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.28, 5.21", \
            "6.63, 7.21" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_div2) {
    area : 2764.32 ;
    cell_leakage_power : 32.0265 ;
    leakage_power () {
      value : 32.0265 ;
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
      capacitance : 19.343 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 18.967 ;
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
            "6.01, 6.69", \
            "5.93, 6.66" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.77, 6.08", \
            "7.06, 7.81" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.28, 6.95", \
            "6.30, 7.03" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.03, 6.37", \
            "7.37, 8.09" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.47, -0.49", \
            "-0.52, -0.53" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-2.20, -2.21", \
            "-2.32, -2.33" \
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
            "6.28, 6.95", \
            "6.30, 7.03" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.03, 6.37", \
            "7.37, 8.09" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.01, 6.69", \
            "5.93, 6.66" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.77, 6.08", \
            "7.06, 7.81" \
          );
        }
      }
    }
  }
  cell (ulx_ecl_latch) {
    area : 1416.48 ;
    cell_leakage_power : 15.1237 ;
    leakage_power () {
      value : 15.1237 ;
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
      capacitance : 4.445 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "-0.50, -1.00", \
            "1.00, 1.00" \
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
            "1.00, 1.50", \
            "-0.50, -0.50" \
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
      capacitance : 6.275 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.456 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 8.101 ;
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
            "4.85, 5.45", \
            "3.58, 4.26" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.71, 4.50", \
            "6.28, 6.81" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.88, 5.51", \
            "3.74, 4.42" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.58, 4.37", \
            "6.35, 6.86" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.74, 4.31", \
            "5.12, 5.65" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.83, 4.41", \
            "9.45, 9.53" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.08, 3.67", \
            "2.45, 2.97" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.75, 4.29", \
            "9.50, 9.57" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.17, -0.18", \
            "-0.13, -0.13" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.07, -0.08", \
            "-0.03, -0.03" \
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
            "0.35, 0.34", \
            "0.35, 0.35" \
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
            "4.88, 5.51", \
            "3.74, 4.42" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.58, 4.37", \
            "6.35, 6.86" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.85, 5.45", \
            "3.58, 4.26" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.71, 4.50", \
            "6.28, 6.81" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.08, 3.67", \
            "2.45, 2.97" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "3.75, 4.29", \
            "9.50, 9.57" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.74, 4.31", \
            "5.12, 5.65" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "3.83, 4.41", \
            "9.45, 9.53" \
          );
        }
      }
    }
  }
}

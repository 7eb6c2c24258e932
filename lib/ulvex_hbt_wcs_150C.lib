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
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 12.8793 ;
    leakage_power () {
      value : 12.8793 ;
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
      capacitance : 19.721 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 19.875 ;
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
            "7.54, 8.32", \
            "7.99, 9.03" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.29, 8.80", \
            "10.55, 11.72" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.60, 8.39", \
            "8.15, 9.18" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.26, 8.79", \
            "10.68, 11.85" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.10, -0.11", \
            "-0.09, -0.10" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.59, -0.61", \
            "-0.62, -0.63" \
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
            "7.60, 8.39", \
            "8.15, 9.18" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "7.26, 8.79", \
            "10.68, 11.85" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "7.54, 8.32", \
            "7.99, 9.03" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "7.29, 8.80", \
            "10.55, 11.72" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.4832 ;
    leakage_power () {
      value : 6.4832 ;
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
      capacitance : 4.940 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, -1.00", \
            "1.50, 0.00" \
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
            "-1.00, 0.50" \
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
      capacitance : 5.676 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.407 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 7.599 ;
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
            "5.75, 6.52", \
            "4.75, 5.92" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.51, 7.06", \
            "9.26, 10.50" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.74, 6.51", \
            "4.75, 5.93" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.39, 6.96", \
            "9.20, 10.43" \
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
            "12.72, 13.43" \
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
            "12.77, 13.47" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.22, 0.21", \
            "0.22, 0.21" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.25, 0.24", \
            "0.27, 0.27" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.05, -0.05", \
            "-0.05, -0.05" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.14, 0.14", \
            "0.15, 0.15" \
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
            "5.74, 6.51", \
            "4.75, 5.93" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.39, 6.96", \
            "9.20, 10.43" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.75, 6.52", \
            "4.75, 5.92" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.51, 7.06", \
            "9.26, 10.50" \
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
            "12.77, 13.47" \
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
            "12.72, 13.43" \
          );
        }
      }
    }
  }
}

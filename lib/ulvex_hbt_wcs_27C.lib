/*
 * ulvex_hbt_wcs_27C: Ulvex npn13G2 current-mode (CML/ECL) cells, IHP SG13G2, cornerHBT hbt_wcs, 27 C.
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
library (ulvex_hbt_wcs_27C) {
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
  operating_conditions (hbt_wcs_27C) {
    process : 1 ;
    temperature : 27 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : hbt_wcs_27C ;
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
    cell_leakage_power : 12.8805 ;
    leakage_power () {
      value : 12.8805 ;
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
      capacitance : 17.372 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 17.526 ;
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
            "6.54, 7.28", \
            "7.36, 8.36" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.56, 8.17", \
            "9.42, 10.64" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.65, 7.40", \
            "7.49, 8.49" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.50, 8.13", \
            "9.45, 10.66" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.06, 0.04", \
            "0.03, 0.01" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.76, -0.78", \
            "-0.81, -0.84" \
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
            "6.65, 7.40", \
            "7.49, 8.49" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.50, 8.13", \
            "9.45, 10.66" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.54, 7.28", \
            "7.36, 8.36" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.56, 8.17", \
            "9.42, 10.64" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.4629 ;
    leakage_power () {
      value : 6.4629 ;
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
      capacitance : 4.763 ;
      max_transition : 20 ;
      timing () {
        related_pin : "CK" ;
        timing_type : setup_falling ;
        rise_constraint (ulx_cons) {
          values ( \
            "0.50, -0.50", \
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
            "0.00, 1.00", \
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
      capacitance : 5.513 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 5.350 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.400 ;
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
            "5.05, 5.79", \
            "4.28, 5.41" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.07, 6.70", \
            "8.31, 9.57" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.02, 5.77", \
            "4.27, 5.41" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.93, 6.60", \
            "8.24, 9.50" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.88, 4.60", \
            "5.20, 6.19" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.37, 6.97", \
            "11.23, 11.98" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.57, 4.31", \
            "4.01, 5.00" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.28, 6.91", \
            "11.24, 11.97" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.06, 0.05", \
            "0.09, 0.08" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.13, 0.12", \
            "0.17, 0.17" \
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
            "0.19, 0.19", \
            "0.19, 0.20" \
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
            "5.02, 5.77", \
            "4.27, 5.41" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.93, 6.60", \
            "8.24, 9.50" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.05, 5.79", \
            "4.28, 5.41" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.07, 6.70", \
            "8.31, 9.57" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.57, 4.31", \
            "4.01, 5.00" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.28, 6.91", \
            "11.24, 11.97" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.88, 4.60", \
            "5.20, 6.19" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.37, 6.97", \
            "11.23, 11.98" \
          );
        }
      }
    }
  }
}

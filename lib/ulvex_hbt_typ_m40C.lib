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
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 12.9141 ;
    leakage_power () {
      value : 12.9141 ;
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
      capacitance : 16.340 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 16.493 ;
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
            "5.44, 6.18", \
            "6.43, 7.41" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.90, 7.59", \
            "8.19, 9.45" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.60, 6.33", \
            "6.59, 7.55" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.83, 7.53", \
            "8.09, 9.38" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.14, 0.11", \
            "0.11, 0.09" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.94, -0.98", \
            "-0.99, -1.01" \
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
            "5.60, 6.33", \
            "6.59, 7.55" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.83, 7.53", \
            "8.09, 9.38" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.44, 6.18", \
            "6.43, 7.41" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.90, 7.59", \
            "8.19, 9.45" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.4638 ;
    leakage_power () {
      value : 6.4638 ;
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
      capacitance : 4.258 ;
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
            "4.13, 4.85", \
            "3.46, 4.55" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.54, 6.22", \
            "7.13, 8.42" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.10, 4.83", \
            "3.45, 4.55" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.42, 6.14", \
            "7.07, 8.37" \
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
            "9.46, 10.29" \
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
            "9.45, 10.27" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.00, -0.01", \
            "0.04, 0.03" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.07, 0.05", \
            "0.10, 0.09" \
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
            "0.16, 0.16", \
            "0.16, 0.17" \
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
            "4.10, 4.83", \
            "3.45, 4.55" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.42, 6.14", \
            "7.07, 8.37" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.13, 4.85", \
            "3.46, 4.55" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.54, 6.22", \
            "7.13, 8.42" \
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
            "9.45, 10.27" \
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
            "9.46, 10.29" \
          );
        }
      }
    }
  }
}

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
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 12.9351 ;
    leakage_power () {
      value : 12.9351 ;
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
      capacitance : 16.518 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 16.672 ;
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
            "5.82, 6.56", \
            "6.68, 7.67" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.98, 7.64", \
            "8.58, 9.82" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.93, 6.67", \
            "6.80, 7.78" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.93, 7.59", \
            "8.58, 9.83" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.13, 0.10", \
            "0.10, 0.08" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.72, -0.75", \
            "-0.77, -0.80" \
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
            "5.93, 6.67", \
            "6.80, 7.78" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.93, 7.59", \
            "8.58, 9.83" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "5.82, 6.56", \
            "6.68, 7.67" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.98, 7.64", \
            "8.58, 9.82" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.4807 ;
    leakage_power () {
      value : 6.4807 ;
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
      capacitance : 4.329 ;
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
      capacitance : 5.079 ;
      max_transition : 20 ;
    }
    pin (CK) {
      direction : input ;
      complementary_pin : "CKN" ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 4.930 ;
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
            "4.45, 5.18", \
            "3.71, 4.82" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.64, 6.30", \
            "7.53, 8.81" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.42, 5.16", \
            "3.70, 4.82" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.51, 6.21", \
            "7.47, 8.75" \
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
            "10.22, 11.01" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.20, 3.94", \
            "3.58, 4.55" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.88, 6.54", \
            "10.22, 11.00" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.02, 0.00", \
            "0.05, 0.04" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.09, 0.07", \
            "0.13, 0.12" \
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
            "0.18, 0.18", \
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
            "4.42, 5.16", \
            "3.70, 4.82" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.51, 6.21", \
            "7.47, 8.75" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.45, 5.18", \
            "3.71, 4.82" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.64, 6.30", \
            "7.53, 8.81" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.20, 3.94", \
            "3.58, 4.55" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.88, 6.54", \
            "10.22, 11.00" \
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
            "10.22, 11.01" \
          );
        }
      }
    }
  }
}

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
  cell (ulx_cml_div2) {
    area : 1953.12 ;
    cell_leakage_power : 12.9666 ;
    leakage_power () {
      value : 12.9666 ;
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
      capacitance : 17.819 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 17.971 ;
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
            "6.47, 7.23", \
            "7.06, 8.08" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.36, 7.93", \
            "9.40, 10.60" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.53, 7.29", \
            "7.18, 8.20" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.32, 7.91", \
            "9.51, 10.72" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.01, -0.01", \
            "0.01, -0.01" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "-0.55, -0.57", \
            "-0.58, -0.60" \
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
            "6.53, 7.29", \
            "7.18, 8.20" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "6.32, 7.91", \
            "9.51, 10.72" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "6.47, 7.23", \
            "7.06, 8.08" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "6.36, 7.93", \
            "9.40, 10.60" \
          );
        }
      }
    }
  }
  cell (ulx_cml_latch) {
    area : 967.20 ;
    cell_leakage_power : 6.5060 ;
    leakage_power () {
      value : 6.5060 ;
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
      capacitance : 5.533 ;
      max_transition : 20 ;
      clock : true ;
    }
    pin (CKN) {
      direction : input ;
      related_power_pin : VCC ;
      related_ground_pin : VEE ;
      capacitance : 6.643 ;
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
            "4.92, 5.67", \
            "4.00, 5.16" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.92, 6.52", \
            "8.29, 9.56" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.90, 5.66", \
            "3.99, 5.16" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.80, 6.43", \
            "8.22, 9.49" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : positive_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.74, 4.47", \
            "4.95, 5.95" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.23, 6.80", \
            "11.50, 12.24" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.46, 4.21", \
            "3.87, 4.86" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.16, 6.76", \
            "11.52, 12.26" \
          );
        }
      }
      internal_power () {
        related_pin : "CK" ;
        rise_power (ulx_energy) {
          values ( \
            "0.13, 0.11", \
            "0.13, 0.12" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.18, 0.16", \
            "0.20, 0.20" \
          );
        }
      }
      internal_power () {
        related_pin : "D" ;
        rise_power (ulx_energy) {
          values ( \
            "-0.03, -0.03", \
            "-0.03, -0.03" \
          );
        }
        fall_power (ulx_energy) {
          values ( \
            "0.16, 0.16", \
            "0.17, 0.18" \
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
            "4.90, 5.66", \
            "3.99, 5.16" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "4.80, 6.43", \
            "8.22, 9.49" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "4.92, 5.67", \
            "4.00, 5.16" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "4.92, 6.52", \
            "8.29, 9.56" \
          );
        }
      }
      timing () {
        related_pin : "D" ;
        timing_sense : negative_unate ;
        cell_rise (ulx_delay) {
          values ( \
            "3.46, 4.21", \
            "3.87, 4.86" \
          );
        }
        rise_transition (ulx_delay) {
          values ( \
            "5.16, 6.76", \
            "11.52, 12.26" \
          );
        }
        cell_fall (ulx_delay) {
          values ( \
            "3.74, 4.47", \
            "4.95, 5.95" \
          );
        }
        fall_transition (ulx_delay) {
          values ( \
            "5.23, 6.80", \
            "11.50, 12.24" \
          );
        }
      }
    }
  }
}

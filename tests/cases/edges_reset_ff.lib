/* a flip-flop with an active-low reset: RN to Q a clear arc, RN to QN a preset arc */
library (edges_reset_ff) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, pf) ;
  nom_process : 1 ;
  nom_voltage : 1.2 ;
  nom_temperature : 25 ;
  lu_table_template (t2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.01, 0.1") ;
    index_2 ("0.001, 0.01") ;
  }
  cell (ff_x) {
    ff (IQ, IQN) {
      next_state : "D" ;
      clocked_on : "CK" ;
      clear : "!RN" ;
    }
    pin (CK) {
      direction : input ;
      capacitance : 0.001 ;
      clock : true ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.001 ;
    }
    pin (RN) {
      direction : input ;
      capacitance : 0.001 ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (t2x2) {
          values ("0.10, 0.20", "0.30, 0.40") ;
        }
        rise_transition (t2x2) {
          values ("0.05, 0.06", "0.07, 0.08") ;
        }
        cell_fall (t2x2) {
          values ("0.11, 0.21", "0.31, 0.41") ;
        }
        fall_transition (t2x2) {
          values ("0.04, 0.05", "0.06, 0.07") ;
        }
      }
      timing () {
        related_pin : "RN" ;
        timing_type : clear ;
        timing_sense : positive_unate ;
        cell_fall (t2x2) {
          values ("0.15, 0.25", "0.35, 0.45") ;
        }
        fall_transition (t2x2) {
          values ("0.02, 0.03", "0.04, 0.05") ;
        }
      }
    }
    pin (QN) {
      direction : output ;
      function : "IQN" ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (t2x2) {
          values ("0.12, 0.22", "0.32, 0.42") ;
        }
        rise_transition (t2x2) {
          values ("0.05, 0.06", "0.07, 0.08") ;
        }
        cell_fall (t2x2) {
          values ("0.13, 0.23", "0.33, 0.43") ;
        }
        fall_transition (t2x2) {
          values ("0.04, 0.05", "0.06, 0.07") ;
        }
      }
      timing () {
        related_pin : "RN" ;
        timing_type : preset ;
        timing_sense : negative_unate ;
        cell_rise (t2x2) {
          values ("0.16, 0.26", "0.36, 0.46") ;
        }
        rise_transition (t2x2) {
          values ("0.02, 0.03", "0.04, 0.05") ;
        }
      }
    }
  }
}

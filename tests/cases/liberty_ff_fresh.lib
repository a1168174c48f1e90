/* A flip-flop with two-by-two tables whose entries all differ, fresh side, for the toolkit and margin tests */
library (twilight_ff_case) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.2") ;
    index_2 ("0.001, 0.1") ;
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("0.02, 0.5") ;
    index_2 ("0.03, 0.4") ;
  }
  cell (case_ff) {
    area : 30 ;
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
      capacitance : 0.002 ;
    }
    pin (D) {
      direction : input ;
      capacitance : 0.0015 ;
      max_transition : 0.5 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.5") ;
          index_2 ("0.03, 0.4") ;
          values ("0.1, 0.12", "0.15, 0.18") ;
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.5") ;
          index_2 ("0.03, 0.4") ;
          values ("0.11, 0.13", "0.16, 0.19") ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_2x2) {
          index_1 ("0.02, 0.5") ;
          index_2 ("0.03, 0.4") ;
          values ("-0.02, -0.01", "-0.03, 0.005") ;
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.02, 0.5") ;
          index_2 ("0.03, 0.4") ;
          values ("-0.015, -0.005", "-0.025, 0.01") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      timing () {
        related_pin : "CLK" ;
        timing_sense : non_unate ;
        timing_type : rising_edge ;
        cell_rise (delay_2x2) {
          index_1 ("0.02, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.2, 0.4", "0.25, 0.47") ;
        }
        rise_transition (delay_2x2) {
          index_1 ("0.02, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.03, 0.3", "0.05, 0.32") ;
        }
        cell_fall (delay_2x2) {
          index_1 ("0.02, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.18, 0.35", "0.22, 0.41") ;
        }
        fall_transition (delay_2x2) {
          index_1 ("0.02, 0.2") ;
          index_2 ("0.001, 0.1") ;
          values ("0.02, 0.25", "0.04, 0.27") ;
        }
      }
    }
  }
}

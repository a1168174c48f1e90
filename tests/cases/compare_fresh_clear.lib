/* the fresh side of the aged-against-fresh check, with a clear arc RN to Q */
library (compare_fresh_clear) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (ff_x) {
    pin (CK) {
      direction : input ;
    }
    pin (RN) {
      direction : input ;
    }
    pin (Q) {
      direction : output ;
      timing () {
        related_pin : "CK" ;
        timing_type : rising_edge ;
        cell_rise (t2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.10, 0.20", "0.30, 0.40") ;
        }
        rise_transition (t2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.05, 0.06", "0.07, 0.08") ;
        }
      }
      timing () {
        related_pin : "RN" ;
        timing_type : clear ;
        timing_sense : positive_unate ;
        cell_fall (t2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.15, 0.25", "0.35, 0.45") ;
        }
        fall_transition (t2x2) {
          index_1 ("0.01, 0.1") ;
          index_2 ("0.001, 0.01") ;
          values ("0.02, 0.03", "0.04, 0.05") ;
        }
      }
    }
  }
}

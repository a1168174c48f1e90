/* a library that holds a latch and no flip-flop */
library (latch_only) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (sg13g2_dlhq_1) {
    area : 10 ;
    latch (IQ, IQN) {
      enable : "GATE" ;
      data_in : "D" ;
    }
    pin (GATE) {
      direction : input ;
    }
    pin (D) {
      direction : input ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
}

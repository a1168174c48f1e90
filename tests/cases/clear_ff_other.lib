/* a library whose only flip-flop with clear is not one of our cells */
library (clear_ff_other) {
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  cell (other_dfrbp) {
    area : 10 ;
    ff (IQ, IQN) {
      next_state : "D" ;
      clocked_on : "CLK" ;
      clear : "!RESET_B" ;
    }
    pin (CLK) {
      direction : input ;
      clock : true ;
    }
    pin (D) {
      direction : input ;
    }
    pin (RESET_B) {
      direction : input ;
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
    }
  }
}

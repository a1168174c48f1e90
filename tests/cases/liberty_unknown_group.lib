/* A cell with a group the toolkit has no rule for (twilight_note), for the toolkit tests */
library (twilight_unknown) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  capacitive_load_unit (1, pf) ;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.2") ;
    index_2 ("0.001, 0.1") ;
  }
  cell (odd_buf) {
    area : 7.2 ;
    twilight_note (layout, "row 3") {
      text : "kept as written" ;
      twilight_inner () {
        weight : 2 ;
      }
    }
    pin (A) { direction : input ; capacitance : 0.002 ; }
    pin (Y) {
      direction : output ;
      function : "A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        cell_rise (delay_2x2) {
          values ("0.03, 0.3", "0.04, 0.31") ;
        }
      }
    }
  }
}

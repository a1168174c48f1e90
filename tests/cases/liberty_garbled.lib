/* Liberty reader test: a missing colon on line 7 */
library (twilight_garbled) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  cell (small_buf) {
    area : 3.5 ;
    pin (A) { direction input ; }
  }
}

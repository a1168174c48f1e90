/* Liberty reader test: pin A on line 6 is never closed */
library (twilight_unbalanced) {
  delay_model : table_lookup ;
  cell (small_buf) {
    area : 3.5 ;
    pin (A) {
      direction : input ;
      capacitance : 1.5 ;
  }
  cell (small_inv) {
    area : 3.5 ;
    pin (A) {
      direction : input ;
    }
  }
}

/* Liberty reader test: the file stops inside a table */
library (twilight_truncated) {
  delay_model : table_lookup ;
  cell (small_inv) {
    area : 3.5 ;
    pin (Y) {
      direction : output ;
      timing () {
        related_pin : "A" ;
        cell_rise (delay_3x2) {
          values ("11, 20", \
                  "12, 21", \

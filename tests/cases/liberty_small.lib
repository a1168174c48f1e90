/* Small library for the Liberty reader tests: a header, one define, two cells */
library (twilight_small) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1mA";
  capacitive_load_unit (1, ff) ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "10ohm" ;
  input_threshold_pct_rise : 45 ;
  input_threshold_pct_fall : 55 ;
  output_threshold_pct_rise : 40 ;
  output_threshold_pct_fall : 60 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_lower_threshold_pct_fall : 15 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_upper_threshold_pct_fall : 85 ;
  slew_derate_from_library : 0.5 ;
  nom_process : 1 ;
  nom_voltage : 1.1 ;
  nom_temperature : 40 ;
  define (drive_class, cell, string) ;
  // corner of the test library
  operating_conditions ("small_corner") {
    process : 1 ;
    temperature : 40 ;
    voltage : 1.1 ;
  }
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("10, 100, 1000") ;
    index_2 ("1, 50") ;
  }
  cell (small_inv) {
    area : 3.5e+00 ;
    drive_class : "weak" ;
    pin (A) { direction : input ; capacitance : 1.5 ; }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        cell_rise (delay_3x2) {
          values ("11, 20", \
                  "12, 21", \
                  "13.5, 22") ;
        }
        cell_fall (delay_3x2) {
          values ( \
            "9, 18", \
            "10, 19", \
            "11.5, 20" \
          );
        }
      }
    }
  }
  cell (small_latch) {
    area : 9 ;
    statetable ("D GATE", "IQ") {
      table : "H H : - : H ,\
               L H : - : L ,\
               - L : - : N " ;
    }
    pin (D) {
      direction : input ;
    }
  }
}

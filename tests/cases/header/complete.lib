/* ------------------------------------------------------------------------
   complete.lib    test header with values unlike the kit
   ------------------------------------------------------------------------ */
library (header_case_complete) {
  delay_model : table_lookup ;
  capacitive_load_unit (1,ff) ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1ohm" ;
  time_unit : "1ps" ;
  voltage_unit : "1mV" ;

  input_threshold_pct_rise      : 48 ;
  input_threshold_pct_fall      : 52 ;
  output_threshold_pct_rise     : 46 ;
  output_threshold_pct_fall     : 54 ;
  slew_lower_threshold_pct_rise : 30 ;
  slew_lower_threshold_pct_fall : 28 ;
  slew_upper_threshold_pct_rise : 70 ;
  slew_upper_threshold_pct_fall : 72 ;
  slew_derate_from_library      : 0.5 ;

  lu_table_template (case_template_2x2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("10, 20") ;
    index_2 ("1, 2") ;
  }

  /* The cell group is not valid Liberty, so a reader that goes past the
     header fails on it. */
  cell (case_cell) {
    area : ;
    pin (A) {{
  }
}

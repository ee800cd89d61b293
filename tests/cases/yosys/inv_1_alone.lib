/* Generated file, written by the test inverter_alone_fails_with_abc_reason of tests/yosys.rs, made-up tables for mapping only */
library (btikit_yosys_test) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1,pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.2 ;
  operating_conditions (typ_1p20V_25C) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : typ_1p20V_25C ;
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.02, 0.5, 2.5") ;
    index_2 ("0.001, 0.05, 0.3") ;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432 ;
    pin (A) {
      direction : input ;
      capacitance : 0.0022 ;
      rise_capacitance : 0.002 ;
      fall_capacitance : 0.0022 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_3x3) {
          index_1 ("0.02, 0.5, 2.5") ;
          index_2 ("0.001, 0.05, 0.3") ;
          values ("0.02, 0.11, 0.2", \
                  "0.06, 0.15, 0.24", \
                  "0.1, 0.19, 0.28") ;
        }
        rise_transition (delay_template_3x3) {
          index_1 ("0.02, 0.5, 2.5") ;
          index_2 ("0.001, 0.05, 0.3") ;
          values ("0.025, 0.115, 0.205", \
                  "0.065, 0.155, 0.245", \
                  "0.105, 0.195, 0.285") ;
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.02, 0.5, 2.5") ;
          index_2 ("0.001, 0.05, 0.3") ;
          values ("0.015, 0.105, 0.195", \
                  "0.055, 0.145, 0.235", \
                  "0.095, 0.185, 0.275") ;
        }
        fall_transition (delay_template_3x3) {
          index_1 ("0.02, 0.5, 2.5") ;
          index_2 ("0.001, 0.05, 0.3") ;
          values ("0.018, 0.108, 0.198", \
                  "0.058, 0.148, 0.238", \
                  "0.098, 0.188, 0.278") ;
        }
      }
    }
  }
}

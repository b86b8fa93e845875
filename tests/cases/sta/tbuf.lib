library (sta_cases) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1.0;
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  operating_conditions (tt_025C_1v80) {
    process : 1.0;
    temperature : 25.0;
    voltage : 1.8;
    tree_type : balanced_tree;
  }
  default_operating_conditions : tt_025C_1v80;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (tbuf) {
    area : 10.0;
    pin (A) {
      direction : input;
      capacitance : 0.0018;
      rise_capacitance : 0.0017;
      fall_capacitance : 0.0018;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.0029;
      rise_capacitance : 0.0026;
      fall_capacitance : 0.0029;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.0024;
      rise_capacitance : 0.0021;
      fall_capacitance : 0.0024;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.008, 0.025, 0.07");
          values ("0.071, 0.098, 0.167, 0.342", \
                  "0.089, 0.117, 0.189, 0.371", \
                  "0.141, 0.176, 0.258, 0.463");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.008, 0.025, 0.07");
          values ("0.031, 0.072, 0.196, 0.531", \
                  "0.043, 0.081, 0.204, 0.538", \
                  "0.094, 0.127, 0.238, 0.577");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.008, 0.025, 0.07");
          values ("0.083, 0.112, 0.181, 0.352", \
                  "0.104, 0.136, 0.211, 0.389", \
                  "0.167, 0.207, 0.297, 0.514");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.008, 0.025, 0.07");
          values ("0.027, 0.058, 0.151, 0.402", \
                  "0.039, 0.068, 0.160, 0.411", \
                  "0.088, 0.113, 0.199, 0.459");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.008, 0.025, 0.07");
          values ("0.092, 0.121, 0.194, 0.377", \
                  "0.118, 0.149, 0.226, 0.415", \
                  "0.187, 0.226, 0.314, 0.528");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.008, 0.025, 0.07");
          values ("0.035, 0.076, 0.201, 0.539", \
                  "0.048, 0.087, 0.211, 0.546", \
                  "0.101, 0.135, 0.247, 0.588");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.008, 0.025, 0.07");
          values ("0.075, 0.103, 0.171, 0.339", \
                  "0.097, 0.128, 0.201, 0.376", \
                  "0.158, 0.196, 0.284, 0.497");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.008, 0.025, 0.07");
          values ("0.029, 0.061, 0.155, 0.408", \
                  "0.042, 0.071, 0.166, 0.419", \
                  "0.091, 0.118, 0.205, 0.468");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.07");
          values ("0.041, 0.041", \
                  "0.052, 0.052", \
                  "0.083, 0.083");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.08, 0.3");
          index_2 ("0.002, 0.07");
          values ("0.046, 0.046", \
                  "0.058, 0.058", \
                  "0.094, 0.094");
        }
        rise_transition (scalar) {
          values ("0");
        }
        fall_transition (scalar) {
          values ("0");
        }
      }
    }
  }
}

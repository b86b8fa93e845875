library (case2_copy) {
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
      capacitance : 0.002;
    }
    pin (TE_B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "TE_B";
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.10, 0.15, 0.30, 0.70", \
                  "0.12, 0.17, 0.32, 0.72", \
                  "0.20, 0.25, 0.40, 0.80");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.04, 0.19, 0.50, 1.40", \
                  "0.04, 0.19, 0.50, 1.40", \
                  "0.04, 0.19, 0.50, 1.40");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.10, 0.15, 0.30, 0.70", \
                  "0.12, 0.17, 0.32, 0.72", \
                  "0.20, 0.25, 0.40, 0.80");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.04, 0.19, 0.50, 1.40", \
                  "0.04, 0.19, 0.50, 1.40", \
                  "0.04, 0.19, 0.50, 1.40");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.10, 0.15, 0.30, 0.70", \
                  "0.12, 0.17, 0.32, 0.72", \
                  "0.20, 0.25, 0.40, 0.80");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.05, 0.20, 0.52, 1.45", \
                  "0.05, 0.20, 0.52, 1.45", \
                  "0.05, 0.20, 0.52, 1.45");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.10, 0.15, 0.30, 0.70", \
                  "0.12, 0.17, 0.32, 0.72", \
                  "0.20, 0.25, 0.40, 0.80");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.05, 0.20, 0.52, 1.45", \
                  "0.05, 0.20, 0.52, 1.45", \
                  "0.05, 0.20, 0.52, 1.45");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.08, 0.08, 0.08, 0.08", \
                  "0.09, 0.09, 0.09, 0.09", \
                  "0.12, 0.12, 0.12, 0.12");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.05, 0.20, 0.52, 1.45", \
                  "0.05, 0.20, 0.52, 1.45", \
                  "0.05, 0.20, 0.52, 1.45");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.08, 0.08, 0.08, 0.08", \
                  "0.09, 0.09, 0.09, 0.09", \
                  "0.12, 0.12, 0.12, 0.12");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.1, 0.5");
          index_2 ("0.001, 0.01, 0.03, 0.1");
          values ("0.05, 0.20, 0.52, 1.45", \
                  "0.05, 0.20, 0.52, 1.45", \
                  "0.05, 0.20, 0.52, 1.45");
        }
      }
    }
  }
  cell (rbuf) {
    area : 5.0;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.01, 0.1, 0.5, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.052, 0.060, 0.140", \
                  "0.070, 0.078, 0.158", \
                  "0.150, 0.158, 0.238", \
                  "0.250, 0.258, 0.338");
        }
        rise_transition (delay_template) {
          index_1 ("0.01, 0.1, 0.5, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.020, 0.050, 0.300", \
                  "0.040, 0.070, 0.320", \
                  "0.100, 0.130, 0.380", \
                  "0.200, 0.230, 0.480");
        }
        cell_fall (delay_template) {
          index_1 ("0.01, 0.1, 0.5, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.056, 0.064, 0.144", \
                  "0.074, 0.082, 0.162", \
                  "0.154, 0.162, 0.242", \
                  "0.254, 0.262, 0.342");
        }
        fall_transition (delay_template) {
          index_1 ("0.01, 0.1, 0.5, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.018, 0.045, 0.270", \
                  "0.036, 0.063, 0.288", \
                  "0.090, 0.117, 0.342", \
                  "0.180, 0.207, 0.432");
        }
      }
    }
  }
}

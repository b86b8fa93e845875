library ("reference_case") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  default_operating_conditions : "tt_025C_1v80";
  cell ("sky130_fd_sc_hd__ebufn_1") {
    pin ("A") {
      direction : "input";
      capacitance : 0.0018;
    }
    pin ("TE_B") {
      direction : "input";
      capacitance : 0.0031;
    }
    pin ("Z") {
      direction : "output";
      function : "A";
      three_state : "TE_B";
      capacitance : 0.002;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.062, 0.072, 0.132", \
            "0.16, 0.17, 0.23");
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.069, 0.0765, 0.1215", \
            "0.1425, 0.15, 0.195");
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.036, 0.051, 0.141", \
            "0.085, 0.1, 0.19");
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.0285, 0.041, 0.116", \
            "0.0775, 0.09, 0.165");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "negative_unate";
        timing_type : "three_state_enable";
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.08375, 0.095, 0.1625", \
            "0.20625, 0.2175, 0.285");
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.09075, 0.0995, 0.152", \
            "0.18875, 0.1975, 0.25");
        }
        rise_transition ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.04225, 0.0585, 0.156", \
            "0.09125, 0.1075, 0.205");
        }
        fall_transition ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.03475, 0.0485, 0.131", \
            "0.08375, 0.0975, 0.18");
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : "positive_unate";
        timing_type : "three_state_disable";
        cell_rise ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.03225, 0.0335, 0.041", \
            "0.08125, 0.0825, 0.09");
        }
        cell_fall ("delay_template") {
          index_1 ("0.01, 0.5");
          index_2 ("0.0025, 0.005, 0.02");
          values ( \
            "0.0422, 0.0432, 0.0492", \
            "0.101, 0.102, 0.108");
        }
        rise_transition ("scalar") {
          values ("0");
        }
        fall_transition ("scalar") {
          values ("0");
        }
      }
    }
  }
}

library ("nokit_test") {
  time_unit : "1ns";
  capacitive_load_unit (1, "pf");
  cell ("sky130_fd_sc_hd__inv_4") {
    pin ("A") {
      direction : "input";
      capacitance : 0.008;
    }
    pin ("Y") {
      direction : "output";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        cell_rise ("t") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        rise_transition ("t") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        cell_fall ("t") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
        fall_transition ("t") {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.1, 0.2", "0.3, 0.4");
        }
      }
    

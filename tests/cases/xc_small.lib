/* a Liberty file in the characteriser's form, cut to one cell, for the Verilog writer's tests */
library (poshcells_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  cell (pos_case_1) {
    area : 10;
    pin (A) {
      direction : input;
      capacitance : 0.002;
    }
    pin (B) {
      direction : input;
      capacitance : 0.002;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          index_1 ("0.1, 0.2, 0.3");
          index_2 ("0.01, 0.02, 0.03");
          values ("0.1, 0.2, 0.3", "0.4, 0.5, 0.6", "0.7, 0.8, 0.9");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.1, 0.2, 0.3");
          index_2 ("0.01, 0.02, 0.03");
          values ("1.1, 1.2, 1.3", "1.4, 1.5, 1.6", "1.7, 1.8, 1.9");
        }
      }
    }
  }
}

/* ============================================================================
   domain_kit.lib  kit cells cut to their pins
   ============================================================================ */
library (sg13g2_stdcell_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  cell (sg13g2_buf_1) {
    area : 7.2576;
    cell_footprint : "BU";
    pin (X) {
      direction : "output";
      function : "A";
      max_capacitance : 0.3;
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00226339;
      rise_capacitance_range (0.00229273, 0.00229273);
    }
  }
  cell (sg13g2_dfrbpq_1) {
    area : 38.1024;
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (CLK) {
      clock : true;
      direction : "input";
    }
    pin (D) {
      direction : "input";
    }
    pin (RESET_B) {
      direction : "input";
    }
    ff (IQ,IQN) {
      clear : "RESET_B'";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (sg13g2_tiehi) {
    area : 7.2576;
    cell_footprint : "tie1";
    pin (L_HI) {
      direction : "output";
      driver_type : open_drain;
      function : "1";
    }
  }
}

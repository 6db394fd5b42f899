library (kit_bound_over) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (cell_nand2) {
    leakage_power () {
      when : "!A&!B";
      value : 110;
    }
    leakage_power () {
      when : "!A&B";
      value : 140.01;
    }
    leakage_power () {
      when : "A&!B";
      value : 140.01;
    }
    leakage_power () {
      when : "A&B";
      value : 190;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A | !B";
    }
  }
}

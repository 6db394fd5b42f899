library (kit_units_nw) {
  leakage_power_unit : "1nW";
  nom_voltage : 1.2;
  cell (cell_nor2) {
    leakage_power () {
      when : "!A&!B";
      value : 0.125;
    }
    leakage_power () {
      when : "!A&B";
      value : 0.04;
    }
    leakage_power () {
      when : "A&!B";
      value : 0;
    }
    leakage_power () {
      when : "A&B";
      value : 0.06;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "(!A&!B)";
    }
  }
}

library (kit_pairing_bad) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (cell_twice) {
    leakage_power () {
      when : "!A&!B";
      value : 10;
    }
    leakage_power () {
      when : "!A&B";
      value : 10;
    }
    leakage_power () {
      when : "A&!B";
      value : 30;
    }
    leakage_power () {
      when : "A&B";
      value : 40;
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
  cell (cell_none) {
    leakage_power () {
      when : "!A";
      value : 10;
    }
    leakage_power () {
      when : "A";
      value : 20;
    }
    pin (A) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!A";
    }
  }
}

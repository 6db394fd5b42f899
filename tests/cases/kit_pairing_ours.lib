library (kit_pairing_ours) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (cell_nor2) {
    leakage_power () {
      when : "!A&!B";
      value : 112;
    }
    leakage_power () {
      when : "!A&B";
      value : 46;
    }
    leakage_power () {
      when : "A&!B";
      value : 5;
    }
    leakage_power () {
      when : "A&B";
      value : 80;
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
  cell (cell_xor2) {
    leakage_power () {
      when : "!A&!B";
      value : 13;
    }
    leakage_power () {
      when : "!A&B";
      value : 700;
    }
    leakage_power () {
      when : "A&!B";
      value : 30;
    }
    leakage_power () {
      when : "A&B";
      value : 10.6;
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "(!A&B) | (A&!B)";
    }
  }
}

/* Kit side of the pairing cases, with when strings that name the output. */
library (kit_pairing_kit) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (cell_nor2) {
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 50;
      when : "!A&B&!Y";
    }
    leakage_power () {
      value : 0;
      when : "A&!B&!Y";
    }
    leakage_power () {
      value : 80;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A+B)";
    }
  }
  cell (cell_xor2) {
    leakage_power () {
      value : 20;
      when : "!A&!B&!X";
    }
    leakage_power () {
      value : 10;
      when : "A&B&!X";
    }
    leakage_power () {
      value : 40;
      when : "A&!B&X";
    }
    leakage_power () {
      value : 200;
      when : "!A&B&X";
    }
    pin (X) {
      direction : "output";
      function : "(A^B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
  /* Vector 00 holds both "!A&Y" and "!A&!B". */
  cell (cell_twice) {
    leakage_power () {
      value : 10;
      when : "!A&Y";
    }
    leakage_power () {
      value : 20;
      when : "!A&!B";
    }
    leakage_power () {
      value : 30;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 40;
      when : "A&B&!Y";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
  }
  /* Vector 0 drives Y high, which neither group allows. */
  cell (cell_none) {
    leakage_power () {
      value : 10;
      when : "A&!Y";
    }
    leakage_power () {
      value : 20;
      when : "!A&!Y";
    }
    pin (A) {
      direction : "input";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
    }
  }
}

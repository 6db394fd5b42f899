/* Every state at 100 pW, and a default group that must not be paired. */
library (kit_bound_kit) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (cell_nand2) {
    leakage_power () {
      value : 1000;
    }
    leakage_power () {
      value : 100;
      when : "!A&!B&Y";
    }
    leakage_power () {
      value : 100;
      when : "!A&B&Y";
    }
    leakage_power () {
      value : 100;
      when : "A&!B&Y";
    }
    leakage_power () {
      value : 100;
      when : "A&B&!Y";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
    }
    pin (A) {
      direction : "input";
    }
    pin (B) {
      direction : "input";
    }
  }
}

library (kit_garbled) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  cell (cell_inv) {
    leakage_power () {
      value : 40.5 pW;
      when : "!A";
    }
  }
}

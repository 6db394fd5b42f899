/* Reader case: comments, continuations and complex attributes.
   A comment may span lines. */
library (kit_reader) {
  leakage_power_unit : "1pW";
  nom_voltage : 1.2;
  capacitive_load_unit (1,pf);
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 0.1");
    index_2 ("0.001, 0.01");
  }
  cell (cell_nand2) {
    area : 7.2576; /* trailing comment */
    leakage_power () {
      value : 999;
    }
    leakage_power () {
      value : 40.5;
      when : "!A&!B";
    }
    leakage_power () {
      value : \
        60.25;
      when : "!A&B";
    }
    leakage_power () {
      value : 30;
      when : "A*!B";
    }
    leakage_power () {
      value : 150;
      when : "A*B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A*B)";
      timing () {
        related_pin : "A";
        when : "B";
        cell_rise (delay_2x2) {
          index_1 ("0.01, \
            0.1");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : "input";
    }
  }
}

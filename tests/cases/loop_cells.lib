library (loop_cells) {
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  cell (sg13g2_nand2_1) {
    cell_leakage_power : 100;
    pin (Y) {
      internal_power () {
        related_pin : "A";
        rise_power (POWER_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.5, 0.6", \
            "0.7, 0.010" \
          );
        }
        fall_power (POWER_2x2) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.02");
          values ( \
            "0.5, 0.6", \
            "0.7, 0.030" \
          );
        }
      }
    }
  }
  cell (sg13g2_dfrbpq_1) {
    cell_leakage_power : 1000;
    pin (Q) {
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_1x1) {
          values ("0.050");
        }
      }
    }
  }
}

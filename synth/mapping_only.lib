/* Mapping-only cells for Yosys abc */
/* ABC refuses a Liberty library that has no inverter and no two-input NAND. These two cells give
   it both. They have no timing and are never linked: synth/tied_cells.v maps an inverter onto
   sg13g2_xor2_1 with B tied high and a two-input NAND onto sg13g2_nand3b_1 with A_N tied low,
   two states that the written libraries characterise. Each area is that of the cell it
   becomes, as the written libraries give it. */
library (vicorner_mapping_only) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  cell (vicorner_map_inverter) {
    area : 14.5152;
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (vicorner_map_nand2) {
    area : 12.7008;
    pin (A) { direction : input; }
    pin (B) { direction : input; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
}

/* Liberty case that the reader must refuse: the cell group is not closed
   before the library ends, and one attribute has no separator. */
library (ebbs_garbled_case) {
  delay_model : table_lookup;
  cell (INV_X1) {
    area 6.6528;
    pin (A) {
      direction : input;
    }
}

/* a Liberty file cut off inside a cell */
library (broken) {
  time_unit : "1ns";
  cell (TEL_INV) {
    area : 25.4;
    pin (Y) {
      direction : "output";

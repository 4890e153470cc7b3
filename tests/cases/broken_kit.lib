/* broken_kit.lib  kit Liberty cut off inside its first cell */
library (nokit) {
  revision : "$Revision: 0.0 $";
  cell (sg13g2_nand2_1) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!(A&B)"

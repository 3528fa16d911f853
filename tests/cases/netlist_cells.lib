/* Pin directions of two kit cells, typed for tests/test_netlist_spice.py. */
library (tiny) {
  cell ("sg13g2_buf_4") {
    pin ("A") {
      direction : input;
    }
    pin ("X") {
      direction : output;
      function : "A";
    }
  }
  cell (sg13g2_and2_1) {
    pin (A) { 
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (X) {
      direction : output;
    }
  }
}

/* Liberty excerpt written for the core_spice tests: made-up figures, one wire-load table */
library (tiny) {
  capacitive_load_unit (1, pf);
  wire_load ("small") {
    capacitance : 0.0002;
    resistance : 0.001;
    slope : 10.0;
    fanout_length (1, 5.0);
    fanout_length (2, 9.0);
    fanout_length (4, 15.0);
  }
}

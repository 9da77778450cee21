/* reader_tables.lib: tables written here for the Liberty reader's tests;
   every corner of every table differs */
library (reader_case) {
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  cell (case_inv) {
    area : 5.4432;
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (tpl) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001,0.01, 0.1");
          values ( \
            "1.0, 2.0, 3.0", \
            "5.0, 7.0, 11.0" \
          );
        }
        fall_transition (tpl) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("0.5, 0.25", "0.125, 0.0625");
        }
      }
    }
  }
  cell (case_nor) {
    pin (Y) {
      function : "!(A+B)";
      timing () {
        related_pin : "B";
        when : "!A";
        cell_fall (tpl) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("13, 17", "19, 23");
        }
      }
      timing () {
        related_pin : "B";
        cell_fall (tpl) {
          index_1 ("0.01, 0.1");
          index_2 ("0.001, 0.01");
          values ("29, 31", "37, 41");
        }
      }
    }
  }
}

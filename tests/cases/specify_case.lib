/* Test input of tests/test_specify.py, written by hand. It is no characterised library:
   the delays are made up so that the specify generator's picks are easy to tell apart.
   Every table reads 4 slews by 3 loads, and the wanted point is row 3, column 2. */
library (specify_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1, pf);

  lu_table_template (delay_template_4x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294");
    index_2 ("0.0034, 0.0234, 0.0567");
  }

  cell (TH23_1) {
    area : 21.773;
    pin (A) { direction : input; capacitance : 0.0021; }
    /* C comes before B here, so the block order must come from the Verilog port list */
    pin (C) { direction : input; capacitance : 0.0020; }
    pin (B) { direction : input; capacitance : 0.0022; }
    pin (Z) {
      direction : output;
      function : "IQ";

      /* A: the first group has the larger rise, the second the larger fall */
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B&!C";
        cell_rise (delay_template_4x3) {
          values ("0.0500, 0.0700, 0.1100", "0.0600, 0.0800, 0.1200", "0.0700, 0.0912, 0.1300", "0.0900, 0.1100, 0.1500");
        }
        rise_transition (delay_template_4x3) {
          values ("0.0300, 0.0600, 0.1200", "0.0400, 0.0700, 0.1300", "0.0500, 0.0800, 0.1400", "0.0700, 0.1000, 0.1600");
        }
        cell_fall (delay_template_4x3) {
          values ("0.0400, 0.0550, 0.0900", "0.0450, 0.0600, 0.0950", "0.0500, 0.0650, 0.1000", "0.0650, 0.0800, 0.1150");
        }
        fall_transition (delay_template_4x3) {
          values ("0.0200, 0.0400, 0.0900", "0.0300, 0.0500, 0.1000", "0.0400, 0.0600, 0.1100", "0.0600, 0.0800, 0.1300");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B&C";
        cell_rise (delay_template_4x3) {
          values ("0.0480, 0.0680, 0.1080", "0.0580, 0.0780, 0.1180", "0.0680, 0.0874, 0.1280", "0.0950, 0.1250, 0.2000");
        }
        cell_fall (delay_template_4x3) {
          values ("0.0420, 0.0570, 0.0920", "0.0470, 0.0620, 0.0970", "0.0520, 0.0703, 0.1020", "0.0670, 0.0820, 0.1170");
        }
      }

      /* B: indices in the tables, values across lines */
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.0034, 0.0234, 0.0567");
          values ( \
            "0.0450, 0.0650, 0.1050", \
            "0.0550, 0.0750, 0.1150", \
            "0.0650, 0.08347, 0.1250", \
            "0.0850, 0.1050, 0.1450" \
          );
        }
        cell_fall (delay_template_4x3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294");
          index_2 ("0.0034, 0.0234, 0.0567");
          values ( \
            "0.0380, 0.0520, 0.0880", \
            "0.0430, 0.0570, 0.0930", \
            "0.0480, 0.06012, 0.0980", \
            "0.0630, 0.0770, 0.1130" \
          );
        }
      }

      /* C: fall before rise */
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_fall (delay_template_4x3) {
          values ("0.0370, 0.0510, 0.0870", "0.0420, 0.0560, 0.0920", "0.0470, 0.0597, 0.0970", "0.0620, 0.0760, 0.1120");
        }
        cell_rise (delay_template_4x3) {
          values ("0.0440, 0.0640, 0.1040", "0.0540, 0.0740, 0.1140", "0.0640, 0.0788, 0.1240", "0.0840, 0.1040, 0.1440");
        }
      }
    }
  }

  /* RESET_B has only a fall arc and no clear type, so the generator must refuse this cell */
  cell (TH22R_1) {
    area : 21.773;
    pin (A) { direction : input; capacitance : 0.0018; }
    pin (B) { direction : input; capacitance : 0.0018; }
    pin (RESET_B) { direction : input; capacitance : 0.0025; }
    pin (Z) {
      direction : output;
      function : "IQ";
      timing () {
        related_pin : "A B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_4x3) {
          values ("0.0500, 0.0700, 0.1100", "0.0600, 0.0800, 0.1200", "0.0700, 0.0820, 0.1300", "0.0900, 0.1100, 0.1500");
        }
        cell_fall (delay_template_4x3) {
          values ("0.0400, 0.0550, 0.0900", "0.0450, 0.0600, 0.0950", "0.0500, 0.0610, 0.1000", "0.0650, 0.0800, 0.1150");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        cell_fall (delay_template_4x3) {
          values ("0.0300, 0.0450, 0.0800", "0.0350, 0.0500, 0.0850", "0.0400, 0.0540, 0.0900", "0.0550, 0.0700, 0.1050");
        }
      }
    }
  }
}

/* Test input of tests/test_datasheet.py, written by hand. It is no characterised library:
   the figures are made up so that the datasheet's picks are easy to tell apart. Every table
   reads 3 slews by 2 loads, and the datasheet's point is row 3, column 2 (0.174 ns, 0.0234 pF).
   Every other entry is 0.1 ns or 0.001 pJ, so a figure read elsewhere stands out. */
library (datasheet_case) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_voltage : 1.20;

  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (energy_template_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (constraint_template_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }

  cell (TH22_1) {
    area : 14.5152;
    cell_leakage_power : 271.4;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (Z) {
      direction : output;

      /* A: the first side state has the larger rise delay, the second the larger rise slew */
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "B";
        cell_rise (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.2103"); }
        rise_transition (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.1100"); }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        when : "!B";
        cell_rise (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.2000"); }
        rise_transition (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.1237"); }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_fall (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.2633"); }
        fall_transition (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.1267"); }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.2223"); }
        rise_transition (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.1377"); }
        cell_fall (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.2753"); }
        fall_transition (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.1257"); }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template_3x2) { values ("0.001, 0.001", "0.001, 0.001", "0.001, 0.0125379"); }
        fall_power (energy_template_3x2) { values ("0.001, 0.001", "0.001, 0.001", "0.001, 0.0228419"); }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_template_3x2) { values ("0.001, 0.001", "0.001, 0.001", "0.001, 0.0135189"); }
        fall_power (energy_template_3x2) { values ("0.001, 0.001", "0.001, 0.001", "0.001, 0.0226809"); }
      }
    }
    pin (A) { direction : input; capacitance : 0.0024373; }
    pin (B) { direction : input; capacitance : 0.0027715; }
  }

  cell (RSTSYNC_1) {
    area : 88.9056;
    cell_leakage_power : 636.56;
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (RESET_B_SYNC) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.4873"); }
        rise_transition (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.1067"); }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.3703"); }
        fall_transition (delay_template_3x2) { values ("0.1, 0.1", "0.1, 0.1", "0.1, 0.0827"); }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (energy_template_3x2) { values ("0.001, 0.001", "0.001, 0.001", "0.001, 0.0379999"); }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (energy_template_3x2) { values ("0.001, 0.001", "0.001, 0.001", "0.001, 0.0667999"); }
      }
    }
    pin (CLK) { direction : input; clock : true; capacitance : 0.0030337; }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.01675;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_2x2) { values ("-0.1103, -0.5862", "0.2180, -0.2380"); }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_2x2) { values ("0.1138, 0.6013", "-0.2104, 0.2450"); }
      }
    }
  }
}

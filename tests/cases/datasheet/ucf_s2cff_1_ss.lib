/* tests/test_datasheet.py: a hand-made ss Liberty of ucf_s2cff_1 (made-up numbers, 2x2
   tables), standing in for the characterizer's file: only the datasheet's reading is under test.
   At the datasheet's point (first slew, second load): CLK->Q rise 234.5 ps,
   fall 222.2 ps; leakage 2.500 nW. */
library (ucfg_slow_1p08V_125C) {
  comment : "tests/cases/datasheet, made up";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.0234");
  }
  power_lut_template (POWER_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.001, 0.0234");
  }
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 2.5074");
    index_2 ("0.0186, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_2) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 2.5074");
  }
  cell (ucf_s2cff_1) {
    area : 43.5456;
    cell_leakage_power : 2500;
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (TIMING_DELAY_2x2) {
          values ( \
            "0.1845, 0.2345", \
            "0.5345, 0.6345" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          values ( \
            "0.1722, 0.2222", \
            "0.5222, 0.6222" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_2x2) {
          values ( \
            "0.0101, 0.0115", \
            "0.0143, 0.0127" \
          );
        }
        fall_power (POWER_2x2) {
          values ( \
            "0.018, 0.0195", \
            "0.0203, 0.0204" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.0011;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ( \
            "0.081, 0.09", \
            "0.12, 0.15" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ( \
            "0.091, 0.1", \
            "0.13, 0.16" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ( \
            "-0.02, -0.01", \
            "0.01, 0.02" \
          );
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ( \
            "-0.03, -0.02", \
            "0, 0.01" \
          );
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2) {
          values ("0.11, 0.31");
        }
        fall_constraint (mpw_CONSTRAINT_2) {
          values ("0.12, 0.32");
        }
      }
    }
  }
}

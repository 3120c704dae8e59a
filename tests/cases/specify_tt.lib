/* Sample tt Liberty for tests/test_specify.py, written by hand: its numbers are made up and come from no simulation */
library (plexbit_tt_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (plexbit_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : plexbit_tt_1p20V_25C;
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.3, 1.2");
    index_2 ("0.001, 0.012, 0.048");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.3, 1.2");
    index_2 ("0.02, 0.3, 1.2");
  }
  lu_table_template (width_3) {
    variable_1 : related_pin_transition;
    index_1 ("0.02, 0.3, 1.2");
  }
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.3, 1.2");
    index_2 ("0.001, 0.012, 0.048");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.3, 1.2");
  }

  cell (px_wld_2) {
    area : 14.5152;
    cell_leakage_power : 310.5;
    leakage_power () { value : 296.2; when : "A"; }
    leakage_power () { value : 324.8; when : "!A"; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0065;
      internal_power () {
        rise_power (passive_3) { values ("0.0021, 0.0023, 0.0031"); }
        fall_power (passive_3) { values ("0.0019, 0.0022, 0.0030"); }
      }
    }
    pin (WL) {
      direction : output;
      function : "A";
      max_capacitance : 0.048;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.041, 0.089, 0.241", \
                  "0.118, 0.201, 0.362", \
                  "0.219, 0.355, 0.648");
        }
        rise_transition (delay_3x3) {
          values ("0.012, 0.036, 0.115", \
                  "0.029, 0.044, 0.116", \
                  "0.047, 0.071, 0.142");
        }
        cell_fall (delay_3x3) {
          values ("0.050, 0.108, 0.298", \
                  "0.131, 0.223, 0.405", \
                  "0.236, 0.389, 0.722");
        }
        fall_transition (delay_3x3) {
          values ("0.013, 0.035, 0.107", \
                  "0.030, 0.042, 0.107", \
                  "0.049, 0.069, 0.131");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.0101, 0.0103, 0.0108", \
                  "0.0112, 0.0113, 0.0117", \
                  "0.0139, 0.0140, 0.0143");
        }
        fall_power (power_3x3) {
          values ("0.0094, 0.0096, 0.0101", \
                  "0.0105, 0.0107, 0.0110", \
                  "0.0131, 0.0133, 0.0136");
        }
      }
    }
    pin (WL_B) {
      direction : output;
      function : "!A";
      max_capacitance : 0.048;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.032, 0.061, 0.153", \
                  "0.097, 0.172, 0.284", \
                  "0.187, 0.311, 0.557");
        }
        rise_transition (delay_3x3) {
          values ("0.044, 0.077, 0.210", \
                  "0.112, 0.139, 0.231", \
                  "0.241, 0.315, 0.451");
        }
        cell_fall (delay_3x3) {
          values ("0.026, 0.046, 0.110", \
                  "0.088, 0.153, 0.248", \
                  "0.171, 0.288, 0.502");
        }
        fall_transition (delay_3x3) {
          values ("0.021, 0.047, 0.133", \
                  "0.093, 0.109, 0.164", \
                  "0.221, 0.272, 0.371");
        }
      }
    }
  }

  cell (px_rdrv_1) {
    area : 10.8864;
    cell_leakage_power : 142.0;
    leakage_power () { value : 121.4; when : "!RE & RE_B"; }
    leakage_power () { value : 162.6; when : "RE & !RE_B"; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    pin (A) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (RE) {
      direction : input;
      capacitance : 0.0017;
    }
    pin (RE_B) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Z) {
      direction : output;
      function : "!A";
      three_state : "!RE";
      capacitance : 0.0016;
      max_capacitance : 0.048;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.045, 0.102, 0.265", \
                  "0.122, 0.214, 0.391", \
                  "0.247, 0.402, 0.713");
        }
        rise_transition (delay_3x3) {
          values ("0.031, 0.072, 0.198", \
                  "0.097, 0.128, 0.219", \
                  "0.206, 0.251, 0.342");
        }
        cell_fall (delay_3x3) {
          values ("0.038, 0.084, 0.219", \
                  "0.109, 0.187, 0.337", \
                  "0.226, 0.361, 0.634");
        }
        fall_transition (delay_3x3) {
          values ("0.024, 0.058, 0.161", \
                  "0.085, 0.106, 0.179", \
                  "0.188, 0.219, 0.291");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_3x3) {
          values ("0.052, 0.111, 0.276", \
                  "0.101, 0.196, 0.369", \
                  "0.183, 0.321, 0.602");
        }
        rise_transition (delay_3x3) {
          values ("0.033, 0.074, 0.201", \
                  "0.061, 0.098, 0.214", \
                  "0.119, 0.163, 0.266");
        }
        cell_fall (delay_3x3) {
          values ("0.047, 0.093, 0.229", \
                  "0.094, 0.171, 0.316", \
                  "0.172, 0.289, 0.531");
        }
        fall_transition (delay_3x3) {
          values ("0.026, 0.060, 0.164", \
                  "0.052, 0.083, 0.176", \
                  "0.104, 0.141, 0.223");
        }
      }
      timing () {
        related_pin : "RE";
        timing_sense : negative_unate;
        timing_type : three_state_disable;
        cell_rise (delay_3x3) {
          values ("0.029, 0.036, 0.051", \
                  "0.071, 0.079, 0.095", \
                  "0.138, 0.147, 0.166");
        }
        rise_transition (delay_3x3) {
          values ("0.011, 0.011, 0.011", \
                  "0.011, 0.011, 0.011", \
                  "0.011, 0.011, 0.011");
        }
        cell_fall (delay_3x3) {
          values ("0.034, 0.042, 0.058", \
                  "0.083, 0.092, 0.109", \
                  "0.152, 0.163, 0.184");
        }
        fall_transition (delay_3x3) {
          values ("0.012, 0.012, 0.012", \
                  "0.012, 0.012, 0.012", \
                  "0.012, 0.012, 0.012");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (power_3x3) {
          values ("0.0051, 0.0053, 0.0058", \
                  "0.0062, 0.0063, 0.0067", \
                  "0.0089, 0.0090, 0.0093");
        }
        fall_power (power_3x3) {
          values ("0.0044, 0.0046, 0.0051", \
                  "0.0055, 0.0057, 0.0060", \
                  "0.0081, 0.0083, 0.0086");
        }
      }
    }
  }

  cell (px_bit_1) {
    area : 18.144;
    cell_leakage_power : 205.0;
    leakage_power () { value : 198.3; when : "!WL & WL_B & QB"; }
    leakage_power () { value : 211.7; when : "!WL & WL_B & !QB"; }
    pg_pin (VDD) { voltage_name : VDD; pg_type : primary_power; }
    pg_pin (VSS) { voltage_name : VSS; pg_type : primary_ground; }
    latch ("IQ", "IQN") {
      enable : "WL";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0012;
      timing () {
        related_pin : "WL";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          values ("0.061, 0.083, 0.146", \
                  "0.072, 0.094, 0.157", \
                  "0.108, 0.131, 0.193");
        }
        fall_constraint (constraint_3x3) {
          values ("0.078, 0.112, 0.204", \
                  "0.089, 0.123, 0.215", \
                  "0.125, 0.159, 0.251");
        }
      }
      timing () {
        related_pin : "WL";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          values ("-0.021, -0.048, -0.112", \
                  "0.004, -0.023, -0.087", \
                  "0.061, 0.034, -0.030");
        }
        fall_constraint (constraint_3x3) {
          values ("-0.009, -0.036, -0.099", \
                  "0.016, -0.011, -0.074", \
                  "0.073, 0.046, -0.017");
        }
      }
    }
    pin (WL) {
      direction : input;
      capacitance : 0.0019;
      timing () {
        related_pin : "WL";
        timing_type : min_pulse_width;
        rise_constraint (width_3) {
          values ("0.118, 0.136, 0.197");
        }
      }
    }
    pin (WL_B) {
      direction : input;
      capacitance : 0.0014;
    }
    pin (QB) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.048;
      timing () {
        related_pin : "D";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.058, 0.121, 0.302", \
                  "0.139, 0.238, 0.429", \
                  "0.262, 0.431, 0.768");
        }
        rise_transition (delay_3x3) {
          values ("0.036, 0.081, 0.221", \
                  "0.104, 0.137, 0.242", \
                  "0.215, 0.262, 0.366");
        }
        cell_fall (delay_3x3) {
          values ("0.049, 0.099, 0.254", \
                  "0.124, 0.209, 0.375", \
                  "0.241, 0.387, 0.681");
        }
        fall_transition (delay_3x3) {
          values ("0.027, 0.064, 0.178", \
                  "0.091, 0.115, 0.196", \
                  "0.197, 0.231, 0.309");
        }
      }
      timing () {
        related_pin : "WL";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x3) {
          values ("0.071, 0.136, 0.319", \
                  "0.112, 0.204, 0.388", \
                  "0.167, 0.288, 0.531");
        }
        rise_transition (delay_3x3) {
          values ("0.037, 0.082, 0.223", \
                  "0.058, 0.101, 0.231", \
                  "0.094, 0.143, 0.259");
        }
        cell_fall (delay_3x3) {
          values ("0.062, 0.113, 0.270", \
                  "0.103, 0.181, 0.339", \
                  "0.158, 0.263, 0.478");
        }
        fall_transition (delay_3x3) {
          values ("0.028, 0.065, 0.180", \
                  "0.047, 0.084, 0.191", \
                  "0.081, 0.121, 0.222");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_3x3) {
          values ("0.0032, 0.0034, 0.0039", \
                  "0.0043, 0.0044, 0.0048", \
                  "0.0070, 0.0071, 0.0074");
        }
        fall_power (power_3x3) {
          values ("0.0028, 0.0030, 0.0035", \
                  "0.0039, 0.0041, 0.0044", \
                  "0.0065, 0.0067, 0.0070");
        }
      }
    }
  }
}

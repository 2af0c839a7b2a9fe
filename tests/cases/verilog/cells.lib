/* rowbase Verilog writer test input: an inverter with 7 x 7 tables, nand2, aoi21,
   a buffer with one delay table, tie, antenna and tap cells */
library (rowbase_test_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 2.0");
    index_2 ("0.001, 0.03, 0.3");
  }
  cell (rb_tap) {
    area : 4.536;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
  }
  cell (rb_tiehi) {
    area : 4.536;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (HI) {
      direction : output;
      function : "1";
    }
  }
  cell (rb_tielo) {
    area : 4.536;
    pin (LO) {
      direction : output;
      function : "0";
    }
  }
  cell (rb_antenna) {
    area : 1.512;
    pin (A) {
      direction : input;
      capacitance : 0.0004;
    }
  }
  cell (rb_inv_1) {
    area : 4.536;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A) {
      direction : input;
      capacitance : 0.0021;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200227, 0.112238, 0.176459, 0.282671, 0.460514, 0.756919, 1.25093", \
            "0.0364729, 0.13026, 0.195577, 0.3036, 0.484476, 0.785935, 1.28837", \
            "0.0527966, 0.148144, 0.214547, 0.324368, 0.508253, 0.814728, 1.32552", \
            "0.0855705, 0.184051, 0.252636, 0.366065, 0.555992, 0.872537, 1.40011", \
            "0.151245, 0.256003, 0.32896, 0.449619, 0.651654, 0.988378, 1.54958", \
            "0.282467, 0.399769, 0.481461, 0.616568, 0.842794, 1.21984, 1.84824", \
            "0.544911, 0.6873, 0.786464, 0.950466, 1.22507, 1.68275, 2.44555" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.03158, 0.16598, 0.25958, 0.41438, 0.67358, 1.10558, 1.82558", \
            "0.05498, 0.18938, 0.28298, 0.43778, 0.69698, 1.12898, 1.84898", \
            "0.0782, 0.2126, 0.3062, 0.461, 0.7202, 1.1522, 1.8722", \
            "0.12482, 0.25922, 0.35282, 0.50762, 0.76682, 1.19882, 1.91882", \
            "0.21824, 0.35264, 0.44624, 0.60104, 0.86024, 1.29224, 2.01224", \
            "0.4049, 0.5393, 0.6329, 0.7877, 1.0469, 1.4789, 2.1989", \
            "0.77822, 0.91262, 1.00622, 1.16102, 1.42022, 1.85222, 2.57222" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.016561, 0.0885327, 0.138656, 0.221552, 0.360354, 0.591692, 0.977254", \
            "0.0306556, 0.10385, 0.154825, 0.23913, 0.380291, 0.61556, 1.00767", \
            "0.0446418, 0.11905, 0.17087, 0.256573, 0.400074, 0.639244, 1.03786", \
            "0.0727226, 0.149568, 0.203085, 0.291594, 0.439795, 0.686796, 1.09847", \
            "0.128993, 0.21072, 0.267638, 0.361771, 0.519388, 0.782085, 1.21991", \
            "0.241424, 0.332908, 0.39662, 0.50199, 0.678423, 0.972478, 1.46257", \
            "0.466287, 0.577283, 0.654584, 0.782428, 0.996491, 1.35326, 1.94789" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.02415, 0.12495, 0.19515, 0.31125, 0.50565, 0.82965, 1.36965", \
            "0.04365, 0.14445, 0.21465, 0.33075, 0.52515, 0.84915, 1.38915", \
            "0.063, 0.1638, 0.234, 0.3501, 0.5445, 0.8685, 1.4085", \
            "0.10185, 0.20265, 0.27285, 0.38895, 0.58335, 0.90735, 1.44735", \
            "0.1797, 0.2805, 0.3507, 0.4668, 0.6612, 0.9852, 1.5252", \
            "0.33525, 0.43605, 0.50625, 0.62235, 0.81675, 1.14075, 1.68075", \
            "0.64635, 0.74715, 0.81735, 0.93345, 1.12785, 1.45185, 1.99185" \
          );
        }
      }
    }
  }
  // the nand2 tables take their indices from delay_3x3
  cell (rb_nand2_1) {
    area : 6.048;
    pin (A) {
      direction : input;
      capacitance : 0.0023;
    }
    pin (B) {
      direction : input;
      capacitance : 0.0024;
    }
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.021, 0.081, 0.610", "0.052, 0.125, 0.655", "0.301, 0.398, 0.940");
        }
        cell_fall (delay_3x3) {
          values ("0.018, 0.066, 0.520", "0.047, 0.108, 0.571", "0.270, 0.352, 0.830");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        cell_rise (delay_3x3) {
          values ("0.024, 0.084, 0.613", "0.055, 0.131, 0.660", "0.305, 0.402, 0.951");
        }
        cell_fall (delay_3x3) {
          values ("0.020, 0.070, 0.531", "0.049, 0.117, 0.580", "0.279, 0.361, 0.845");
        }
      }
    }
  }
  cell (rb_aoi21_1) {
    area : 7.560;
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "!((A1&A2)|B)";
      timing () {
        related_pin : "A1";
        cell_rise (delay_3x3) {
          index_1 ("0.02, 0.2, 2.0");
          index_2 ("0.001, 0.03, 0.3");
          values ("0.031, 0.112, 0.870", "0.065, 0.160, 0.920", "0.350, 0.470, 1.250");
        }
        cell_fall (delay_3x3) {
          index_1 ("0.02, 0.2, 2.0");
          index_2 ("0.001, 0.03, 0.3");
          values ("0.022, 0.071, 0.540", "0.051, 0.115, 0.590", "0.282, 0.366, 0.861");
        }
      }
      timing () {
        related_pin : "A2";
        cell_rise (delay_3x3) {
          values ("0.033, 0.117, 0.878", "0.068, 0.166, 0.931", "0.356, 0.477, 1.262");
        }
        cell_fall (delay_3x3) {
          values ("0.023, 0.074, 0.547", "0.053, 0.119, 0.598", "0.286, 0.371, 0.872");
        }
      }
      timing () {
        related_pin : "B";
        cell_rise (delay_3x3) {
          values ("0.027, 0.101, 0.802", "0.060, 0.150, 0.851", "0.331, 0.446, 1.190");
        }
        cell_fall (delay_3x3) {
          values ("0.014, 0.047, 0.361", "0.039, 0.081, 0.402", "0.215, 0.270, 0.640");
        }
      }
    }
  }
  cell (rb_buf_2) {
    area : 6.048;
    pin (A) {
      direction : input;
    }
    pin (X) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_3x3) {
          values ("0.052, 0.090, 0.410", "0.080, 0.121, 0.445", "0.260, 0.318, 0.690");
        }
      }
    }
  }
}

/* idring_typ_3p30V_27C: idring CML/ECL cells on IHP SG13G2, corner typ (npn13G2 hbt_typ / rppd res_typ), VCC = 3.3 V, 27 C.
   Written by idring/views/liberty.py from extracted simulations (idring table); do not edit.
   Differential pins: X_P carries the timing, X_N is its complementary_pin. Delays: differential
   crossings (= 50 % of a rail); transitions 10-90 % of the true rail. cell_leakage_power = VCC x I,
   the static power of constant-current logic. ECL pins sit one VBE below VCC. */
library (idring_typ_3p30V_27C) {
  delay_model : table_lookup;
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1mW";
  capacitive_load_unit (1, ff);
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 3.3;
  operating_conditions (typ_3p30V) { process : 1; temperature : 27; voltage : 3.3; }
  default_operating_conditions : typ_3p30V;
  voltage_map (VCC, 3.3);
  voltage_map (VEE, 0);
  voltage_map (VDD, 1.2);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_derate_from_library : 1;
  default_max_transition : 200;
  lu_table_template (idring_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 15, 45");
    index_2 ("3, 10, 40");
  }
  lu_table_template (idring_cmos_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 15, 45");
    index_2 ("10, 40, 120");
  }
  cell (cml2cmos_x1) {
    area : 1978;
    cell_leakage_power : 6.033;
    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }
    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pin (VB) { direction : input; capacitance : 0; /* tail bias, from cml_bias */ }
    pin (A_P) {
      direction : input;
      capacitance : 2.286;
      complementary_pin : "A_N";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (A_N) {
      direction : input;
      capacitance : 2.289;
      complementary_pin : "A_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (Z) {
      direction : output;
      function : "A_P";
      related_power_pin : VDD;
      related_ground_pin : VEE;
    }
  }
  cell (cml_and2_x1) {
    area : 1022;
    cell_leakage_power : 5.412;
    /* NAND2: this cell with Z_P and Z_N exchanged (Verilog module cml_nand2_x1). */
    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }
    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
    pin (VB) { direction : input; capacitance : 0; /* tail bias, from cml_bias */ }
    pin (A_P) {
      direction : input;
      capacitance : 4.309;
      complementary_pin : "A_N";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (A_N) {
      direction : input;
      capacitance : 4.415;
      complementary_pin : "A_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (B_P) {
      direction : input;
      capacitance : 2.289;
      complementary_pin : "B_N";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (B_N) {
      direction : input;
      capacitance : 2.292;
      complementary_pin : "B_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (Z_P) {
      direction : output;
      function : "A_P & B_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "A_P";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("2.59, 3.516, 8.525", "3.162, 4.349, 8.913", "3.663, 5.18, 10.69");
        }
        rise_transition (idring_3x3) {
          values ("9.823, 13.3, 29.16", "14.17, 16.47, 30.65", "24.09, 26.03, 37.67");
        }
        cell_fall (idring_3x3) {
          values ("2.665, 3.586, 8.499", "3.24, 4.394, 8.929", "3.645, 5.165, 10.66");
        }
        fall_transition (idring_3x3) {
          values ("5.215, 10.16, 26.96", "8.123, 10.14, 27.32", "20.25, 21.75, 31.37");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("2.59, 3.516, 8.525", "3.162, 4.349, 8.913", "3.663, 5.18, 10.69");
        }
        rise_transition (idring_3x3) {
          values ("9.823, 13.3, 29.16", "14.17, 16.47, 30.65", "24.09, 26.03, 37.67");
        }
        cell_fall (idring_3x3) {
          values ("2.665, 3.586, 8.499", "3.24, 4.394, 8.929", "3.645, 5.165, 10.66");
        }
        fall_transition (idring_3x3) {
          values ("5.215, 10.16, 26.96", "8.123, 10.14, 27.32", "20.25, 21.75, 31.37");
        }
      }
      timing () {
        related_pin : "B_P";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("8.569, 9.689, 14.56", "8.636, 9.745, 14.37", "8.947, 10.53, 16.08");
        }
        rise_transition (idring_3x3) {
          values ("15.3, 17.99, 32.18", "16.26, 18.88, 32.63", "25.91, 27.99, 39.52");
        }
        cell_fall (idring_3x3) {
          values ("7.493, 8.725, 13.86", "7.777, 8.947, 13.73", "8.022, 9.507, 15");
        }
        fall_transition (idring_3x3) {
          values ("8.894, 12.02, 28.45", "9.182, 12.29, 28.55", "19.4, 21.2, 32.26");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("8.569, 9.689, 14.56", "8.636, 9.745, 14.37", "8.947, 10.53, 16.08");
        }
        rise_transition (idring_3x3) {
          values ("15.3, 17.99, 32.18", "16.26, 18.88, 32.63", "25.91, 27.99, 39.52");
        }
        cell_fall (idring_3x3) {
          values ("7.493, 8.725, 13.86", "7.777, 8.947, 13.73", "8.022, 9.507, 15");
        }
        fall_transition (idring_3x3) {
          values ("8.894, 12.02, 28.45", "9.182, 12.29, 28.55", "19.4, 21.2, 32.26");
        }
      }
    }
    pin (Z_N) {
      direction : output;
      function : "!(A_P & B_P)";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "A_P";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("2.665, 3.586, 8.499", "3.24, 4.394, 8.929", "3.645, 5.165, 10.66");
        }
        rise_transition (idring_3x3) {
          values ("5.215, 10.16, 26.96", "8.123, 10.14, 27.32", "20.25, 21.75, 31.37");
        }
        cell_fall (idring_3x3) {
          values ("2.59, 3.516, 8.525", "3.162, 4.349, 8.913", "3.663, 5.18, 10.69");
        }
        fall_transition (idring_3x3) {
          values ("9.823, 13.3, 29.16", "14.17, 16.47, 30.65", "24.09, 26.03, 37.67");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("2.665, 3.586, 8.499", "3.24, 4.394, 8.929", "3.645, 5.165, 10.66");
        }
        rise_transition (idring_3x3) {
          values ("5.215, 10.16, 26.96", "8.123, 10.14, 27.32", "20.25, 21.75, 31.37");
        }
        cell_fall (idring_3x3) {
          values ("2.59, 3.516, 8.525", "3.162, 4.349, 8.913", "3.663, 5.18, 10.69");
        }
        fall_transition (idring_3x3) {
          values ("9.823, 13.3, 29.16", "14.17, 16.47, 30.65", "24.09, 26.03, 37.67");
        }
      }
      timing () {
        related_pin : "B_P";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("7.493, 8.725, 13.86", "7.777, 8.947, 13.73", "8.022, 9.507, 15");
        }
        rise_transition (idring_3x3) {
          values ("8.894, 12.02, 28.45", "9.182, 12.29, 28.55", "19.4, 21.2, 32.26");
        }
        cell_fall (idring_3x3) {
          values ("8.569, 9.689, 14.56", "8.636, 9.745, 14.37", "8.947, 10.53, 16.08");
        }
        fall_transition (idring_3x3) {
          values ("15.3, 17.99, 32.18", "16.26, 18.88, 32.63", "25.91, 27.99, 39.52");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("7.493, 8.725, 13.86", "7.777, 8.947, 13.73", "8.022, 9.507, 15");
        }
        rise_transition (idring_3x3) {
          values ("8.894, 12.02, 28.45", "9.182, 12.29, 28.55", "19.4, 21.2, 32.26");
        }
        cell_fall (idring_3x3) {
          values ("8.569, 9.689, 14.56", "8.636, 9.745, 14.37", "8.947, 10.53, 16.08");
        }
        fall_transition (idring_3x3) {
          values ("15.3, 17.99, 32.18", "16.26, 18.88, 32.63", "25.91, 27.99, 39.52");
        }
      }
    }
  }
  cell (cml_buf_x1) {
    area : 344.7;
    cell_leakage_power : 3.308;
    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }
    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
    pin (VB) { direction : input; capacitance : 0; /* tail bias, from cml_bias */ }
    pin (A_P) {
      direction : input;
      capacitance : 5.017;
      complementary_pin : "A_N";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (A_N) {
      direction : input;
      capacitance : 5.054;
      complementary_pin : "A_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (Z_P) {
      direction : output;
      function : "A_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "A_P";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("2.358, 3.298, 7.984", "2.924, 4.142, 8.599", "3.631, 5.207, 10.79");
        }
        rise_transition (idring_3x3) {
          values ("6.66, 9.749, 25.05", "13.2, 14.84, 27.07", "23.24, 24.64, 34.9");
        }
        cell_fall (idring_3x3) {
          values ("2.218, 3.169, 7.802", "2.48, 3.699, 8.162", "2.306, 3.886, 9.462");
        }
        fall_transition (idring_3x3) {
          values ("2.79, 5.622, 22.69", "6.8, 8.188, 22.82", "18.87, 19.95, 28.29");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("2.358, 3.298, 7.984", "2.924, 4.142, 8.599", "3.631, 5.207, 10.79");
        }
        rise_transition (idring_3x3) {
          values ("6.66, 9.749, 25.05", "13.2, 14.84, 27.07", "23.24, 24.64, 34.9");
        }
        cell_fall (idring_3x3) {
          values ("2.218, 3.169, 7.802", "2.48, 3.699, 8.162", "2.306, 3.886, 9.462");
        }
        fall_transition (idring_3x3) {
          values ("2.79, 5.622, 22.69", "6.8, 8.188, 22.82", "18.87, 19.95, 28.29");
        }
      }
    }
    pin (Z_N) {
      direction : output;
      function : "!(A_P)";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "A_P";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("2.218, 3.169, 7.802", "2.48, 3.699, 8.162", "2.306, 3.886, 9.462");
        }
        rise_transition (idring_3x3) {
          values ("2.79, 5.622, 22.69", "6.8, 8.188, 22.82", "18.87, 19.95, 28.29");
        }
        cell_fall (idring_3x3) {
          values ("2.358, 3.298, 7.984", "2.924, 4.142, 8.599", "3.631, 5.207, 10.79");
        }
        fall_transition (idring_3x3) {
          values ("6.66, 9.749, 25.05", "13.2, 14.84, 27.07", "23.24, 24.64, 34.9");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("2.218, 3.169, 7.802", "2.48, 3.699, 8.162", "2.306, 3.886, 9.462");
        }
        rise_transition (idring_3x3) {
          values ("2.79, 5.622, 22.69", "6.8, 8.188, 22.82", "18.87, 19.95, 28.29");
        }
        cell_fall (idring_3x3) {
          values ("2.358, 3.298, 7.984", "2.924, 4.142, 8.599", "3.631, 5.207, 10.79");
        }
        fall_transition (idring_3x3) {
          values ("6.66, 9.749, 25.05", "13.2, 14.84, 27.07", "23.24, 24.64, 34.9");
        }
      }
    }
  }
  cell (cml_div2_x1) {
    area : 1657;
    cell_leakage_power : 8.732;
    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }
    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
    pin (VB) { direction : input; capacitance : 0; /* tail bias, from cml_bias */ }
    ff (IQ, IQN) { clocked_on : "CK_P"; next_state : "IQN"; }
    pin (CK_P) {
      direction : input;
      capacitance : 2.303;
      complementary_pin : "CK_N";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      clock : true;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 2.313;
      complementary_pin : "CK_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      clock : true;
    }
    pin (Q_P) {
      direction : output;
      function : "IQ";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "CK_P";
        timing_type : rising_edge;
        cell_rise (idring_3x3) {
          values ("17.74, 18.86, 23.64", "16.77, 17.83, 22.51", "16.48, 17.73, 22.72");
        }
        rise_transition (idring_3x3) {
          values ("26.3, 29.22, 43.8", "25.47, 28.53, 43.17", "29.95, 32.73, 46.32");
        }
        cell_fall (idring_3x3) {
          values ("19.29, 20.52, 25.72", "17.94, 19.13, 24.31", "17.88, 19.17, 24.39");
        }
        fall_transition (idring_3x3) {
          values ("19.5, 22.95, 39.79", "18.96, 22.64, 39.71", "21.27, 24.42, 41.12");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "CK_P";
        timing_type : rising_edge;
        cell_rise (idring_3x3) {
          values ("19.29, 20.52, 25.72", "17.94, 19.13, 24.31", "17.88, 19.17, 24.39");
        }
        rise_transition (idring_3x3) {
          values ("19.5, 22.95, 39.79", "18.96, 22.64, 39.71", "21.27, 24.42, 41.12");
        }
        cell_fall (idring_3x3) {
          values ("17.74, 18.86, 23.64", "16.77, 17.83, 22.51", "16.48, 17.73, 22.72");
        }
        fall_transition (idring_3x3) {
          values ("26.3, 29.22, 43.8", "25.47, 28.53, 43.17", "29.95, 32.73, 46.32");
        }
      }
    }
  }
  cell (cml_latch_x1) {
    area : 1095;
    cell_leakage_power : 5.414;
    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }
    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
    pin (VB) { direction : input; capacitance : 0; /* tail bias, from cml_bias */ }
    latch (IQ, IQN) { enable : "CK_P"; data_in : "D_P"; }
    pin (D_P) {
      direction : input;
      capacitance : 4.351;
      complementary_pin : "D_N";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "CK_P";
        timing_type : setup_falling;
        rise_constraint (scalar) { values ("0.5"); }
        fall_constraint (scalar) { values ("0.5"); }
      }
      timing () {
        related_pin : "CK_P";
        timing_type : hold_falling;
        rise_constraint (scalar) { values ("-0.5"); }
        fall_constraint (scalar) { values ("-0.5"); }
      }
    }
    pin (D_N) {
      direction : input;
      capacitance : 4.363;
      complementary_pin : "D_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (CK_P) {
      direction : input;
      capacitance : 2.289;
      complementary_pin : "CK_N";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      clock : true;
    }
    pin (CK_N) {
      direction : input;
      capacitance : 2.293;
      complementary_pin : "CK_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      clock : true;
    }
    pin (Q_P) {
      direction : output;
      function : "IQ";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "D_P";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("5.273, 6.497, 11.78", "6.155, 7.204, 11.91", "7.467, 8.736, 13.72");
        }
        rise_transition (idring_3x3) {
          values ("17.47, 20.93, 36.62", "19.75, 22.82, 37.72", "28.42, 31.15, 43.65");
        }
        cell_fall (idring_3x3) {
          values ("5.25, 6.501, 11.79", "6.135, 7.188, 11.91", "7.448, 8.718, 13.71");
        }
        fall_transition (idring_3x3) {
          values ("15.06, 18.85, 35.5", "15.99, 19.59, 35.67", "23.9, 25.98, 39.56");
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("5.273, 6.497, 11.78", "6.155, 7.204, 11.91", "7.467, 8.736, 13.72");
        }
        rise_transition (idring_3x3) {
          values ("17.47, 20.93, 36.62", "19.75, 22.82, 37.72", "28.42, 31.15, 43.65");
        }
        cell_fall (idring_3x3) {
          values ("5.25, 6.501, 11.79", "6.135, 7.188, 11.91", "7.448, 8.718, 13.71");
        }
        fall_transition (idring_3x3) {
          values ("15.06, 18.85, 35.5", "15.99, 19.59, 35.67", "23.9, 25.98, 39.56");
        }
      }
      timing () {
        related_pin : "CK_P";
        timing_type : rising_edge;
        cell_rise (idring_3x3) {
          values ("11.48, 12.58, 17.55", "11.45, 12.51, 17.43", "11.8, 13.21, 18.61");
        }
        rise_transition (idring_3x3) {
          values ("19.87, 22.93, 37.81", "21.18, 24.09, 38.42", "26.23, 29.28, 42.68");
        }
        cell_fall (idring_3x3) {
          values ("11.81, 12.95, 17.98", "11.7, 12.8, 17.8", "12.08, 13.5, 18.91");
        }
        fall_transition (idring_3x3) {
          values ("12.44, 16.43, 33.41", "12.49, 16.48, 33.34", "15.2, 18.12, 33.12");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "D_P";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("5.25, 6.501, 11.79", "6.135, 7.188, 11.91", "7.448, 8.718, 13.71");
        }
        rise_transition (idring_3x3) {
          values ("15.06, 18.85, 35.5", "15.99, 19.59, 35.67", "23.9, 25.98, 39.56");
        }
        cell_fall (idring_3x3) {
          values ("5.273, 6.497, 11.78", "6.155, 7.204, 11.91", "7.467, 8.736, 13.72");
        }
        fall_transition (idring_3x3) {
          values ("17.47, 20.93, 36.62", "19.75, 22.82, 37.72", "28.42, 31.15, 43.65");
        }
      }
      timing () {
        related_pin : "D_N";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("5.25, 6.501, 11.79", "6.135, 7.188, 11.91", "7.448, 8.718, 13.71");
        }
        rise_transition (idring_3x3) {
          values ("15.06, 18.85, 35.5", "15.99, 19.59, 35.67", "23.9, 25.98, 39.56");
        }
        cell_fall (idring_3x3) {
          values ("5.273, 6.497, 11.78", "6.155, 7.204, 11.91", "7.467, 8.736, 13.72");
        }
        fall_transition (idring_3x3) {
          values ("17.47, 20.93, 36.62", "19.75, 22.82, 37.72", "28.42, 31.15, 43.65");
        }
      }
      timing () {
        related_pin : "CK_P";
        timing_type : rising_edge;
        cell_rise (idring_3x3) {
          values ("11.81, 12.95, 17.98", "11.7, 12.8, 17.8", "12.08, 13.5, 18.91");
        }
        rise_transition (idring_3x3) {
          values ("12.44, 16.43, 33.41", "12.49, 16.48, 33.34", "15.2, 18.12, 33.12");
        }
        cell_fall (idring_3x3) {
          values ("11.48, 12.58, 17.55", "11.45, 12.51, 17.43", "11.8, 13.21, 18.61");
        }
        fall_transition (idring_3x3) {
          values ("19.87, 22.93, 37.81", "21.18, 24.09, 38.42", "26.23, 29.28, 42.68");
        }
      }
    }
  }
  cell (ecl_buf_x1) {
    area : 925.3;
    cell_leakage_power : 5.415;
    /* ECL cell: pins sit one VBE below VCC. */
    pg_pin (VCC) { pg_type : primary_power; voltage_name : VCC; }
    pg_pin (VEE) { pg_type : primary_ground; voltage_name : VEE; }
    pin (VB) { direction : input; capacitance : 0; /* tail bias, from cml_bias */ }
    pin (A_P) {
      direction : input;
      capacitance : 4.631;
      complementary_pin : "A_N";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (A_N) {
      direction : input;
      capacitance : 4.693;
      complementary_pin : "A_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
    }
    pin (Z_P) {
      direction : output;
      function : "A_P";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "A_P";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("5.689, 6.67, 10.39", "6.576, 7.61, 11.4", "6.99, 8.173, 12.94");
        }
        rise_transition (idring_3x3) {
          values ("8.543, 8.852, 11.41", "14.59, 14.49, 15.62", "24.58, 24.71, 26.19");
        }
        cell_fall (idring_3x3) {
          values ("5.513, 6.731, 10.99", "5.928, 7.106, 11.26", "5.138, 6.324, 11.27");
        }
        fall_transition (idring_3x3) {
          values ("7.091, 11.51, 32.85", "7.205, 11.26, 32.46", "15.6, 16.7, 31.84");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("5.689, 6.67, 10.39", "6.576, 7.61, 11.4", "6.99, 8.173, 12.94");
        }
        rise_transition (idring_3x3) {
          values ("8.543, 8.852, 11.41", "14.59, 14.49, 15.62", "24.58, 24.71, 26.19");
        }
        cell_fall (idring_3x3) {
          values ("5.513, 6.731, 10.99", "5.928, 7.106, 11.26", "5.138, 6.324, 11.27");
        }
        fall_transition (idring_3x3) {
          values ("7.091, 11.51, 32.85", "7.205, 11.26, 32.46", "15.6, 16.7, 31.84");
        }
      }
    }
    pin (Z_N) {
      direction : output;
      function : "!(A_P)";
      related_power_pin : VCC;
      related_ground_pin : VEE;
      timing () {
        related_pin : "A_P";
        timing_sense : negative_unate;
        cell_rise (idring_3x3) {
          values ("5.513, 6.731, 10.99", "5.928, 7.106, 11.26", "5.138, 6.324, 11.27");
        }
        rise_transition (idring_3x3) {
          values ("7.091, 11.51, 32.85", "7.205, 11.26, 32.46", "15.6, 16.7, 31.84");
        }
        cell_fall (idring_3x3) {
          values ("5.689, 6.67, 10.39", "6.576, 7.61, 11.4", "6.99, 8.173, 12.94");
        }
        fall_transition (idring_3x3) {
          values ("8.543, 8.852, 11.41", "14.59, 14.49, 15.62", "24.58, 24.71, 26.19");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (idring_3x3) {
          values ("5.513, 6.731, 10.99", "5.928, 7.106, 11.26", "5.138, 6.324, 11.27");
        }
        rise_transition (idring_3x3) {
          values ("7.091, 11.51, 32.85", "7.205, 11.26, 32.46", "15.6, 16.7, 31.84");
        }
        cell_fall (idring_3x3) {
          values ("5.689, 6.67, 10.39", "6.576, 7.61, 11.4", "6.99, 8.173, 12.94");
        }
        fall_transition (idring_3x3) {
          values ("8.543, 8.852, 11.41", "14.59, 14.49, 15.62", "24.58, 24.71, 26.19");
        }
      }
    }
  }
}

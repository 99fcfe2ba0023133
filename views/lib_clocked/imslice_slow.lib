/* imslice clocked slow: written by views/clocked_views.py from views/chardata_clocked/slow (ngspice, characterisation/clocked.py); do not edit. */
library (imslice_clocked_slow) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_transition : 0.32;
  nom_process : 1.2;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (slow) {
    process : 1.2;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : slow;
  lu_table_template (clk_load_2) {
    variable_1 : total_output_net_capacitance;
    index_1 ("0.002, 0.008");
  }
  cell (clk_and2_x1) {
    area : 41.1264;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00344282;
      min_pulse_width_low : 0.313544;
      min_pulse_width_high : 0.526101;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00152345;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00078125");
        }
        fall_constraint (scalar) {
          values ("0.00078125");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00181074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00078125");
        }
        fall_constraint (scalar) {
          values ("0.00078125");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00218065;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0445313");
        }
        fall_constraint (scalar) {
          values ("0.0445313");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0022107;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0445313");
        }
        fall_constraint (scalar) {
          values ("0.0445313");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A & B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.294216, 0.362284");
        }
        rise_transition (clk_load_2) {
          values ("0.117485, 0.194896");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.206385, 0.247971");
        }
        fall_transition (clk_load_2) {
          values ("0.0641508, 0.099399");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.309433, 0.378177");
        }
        rise_transition (clk_load_2) {
          values ("0.117289, 0.194041");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.309433, 0.378177");
        }
        rise_transition (clk_load_2) {
          values ("0.117289, 0.194041");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((A & B))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.294216, 0.362284");
        }
        rise_transition (clk_load_2) {
          values ("0.117485, 0.194896");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.206385, 0.247971");
        }
        fall_transition (clk_load_2) {
          values ("0.0641508, 0.099399");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.309433, 0.378177");
        }
        rise_transition (clk_load_2) {
          values ("0.117289, 0.194041");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.309433, 0.378177");
        }
        rise_transition (clk_load_2) {
          values ("0.117289, 0.194041");
        }
      }
    }
  }
  cell (clk_ao21_x1) {
    area : 41.1264;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00250027;
      min_pulse_width_low : 0.308841;
      min_pulse_width_high : 0.408006;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00167587;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00181613;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00124876;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00249369;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00135149;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00207056;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A | (B & C))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.227481, 0.284529");
        }
        rise_transition (clk_load_2) {
          values ("0.0934903, 0.155463");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.201741, 0.239568");
        }
        fall_transition (clk_load_2) {
          values ("0.0603818, 0.0935135");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.228545, 0.286357");
        }
        rise_transition (clk_load_2) {
          values ("0.0940989, 0.155536");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.228545, 0.286357");
        }
        rise_transition (clk_load_2) {
          values ("0.0940989, 0.155536");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.228545, 0.286357");
        }
        rise_transition (clk_load_2) {
          values ("0.0940989, 0.155536");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((A | (B & C)))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.227481, 0.284529");
        }
        rise_transition (clk_load_2) {
          values ("0.0934903, 0.155463");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.201741, 0.239568");
        }
        fall_transition (clk_load_2) {
          values ("0.0603818, 0.0935135");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.228545, 0.286357");
        }
        rise_transition (clk_load_2) {
          values ("0.0940989, 0.155536");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.228545, 0.286357");
        }
        rise_transition (clk_load_2) {
          values ("0.0940989, 0.155536");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.228545, 0.286357");
        }
        rise_transition (clk_load_2) {
          values ("0.0940989, 0.155536");
        }
      }
    }
  }
  cell (clk_maj3_x1) {
    area : 53.2224;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00200979;
      min_pulse_width_low : 0.306908;
      min_pulse_width_high : 0.535692;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00193445;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00128521;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00271109;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00217171;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00154671;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00158212;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(((A & B) | (A & C)) | (B & C))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.318901, 0.396939");
        }
        rise_transition (clk_load_2) {
          values ("0.110971, 0.187326");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.202001, 0.242861");
        }
        fall_transition (clk_load_2) {
          values ("0.0552995, 0.0885935");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.319254, 0.397168");
        }
        rise_transition (clk_load_2) {
          values ("0.111046, 0.187262");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.319254, 0.397168");
        }
        rise_transition (clk_load_2) {
          values ("0.111046, 0.187262");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.319254, 0.397168");
        }
        rise_transition (clk_load_2) {
          values ("0.111046, 0.187262");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((((A & B) | (A & C)) | (B & C)))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.318901, 0.396939");
        }
        rise_transition (clk_load_2) {
          values ("0.110971, 0.187326");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.202001, 0.242861");
        }
        fall_transition (clk_load_2) {
          values ("0.0552995, 0.0885935");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.319254, 0.397168");
        }
        rise_transition (clk_load_2) {
          values ("0.111046, 0.187262");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.319254, 0.397168");
        }
        rise_transition (clk_load_2) {
          values ("0.111046, 0.187262");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.319254, 0.397168");
        }
        rise_transition (clk_load_2) {
          values ("0.111046, 0.187262");
        }
      }
    }
  }
  cell (clk_maj3_x2) {
    area : 53.2224;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00225897;
      min_pulse_width_low : 0.284834;
      min_pulse_width_high : 0.507328;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00193155;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00128156;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00270872;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00216871;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00154672;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00158213;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(((A & B) | (A & C)) | (B & C))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.316283, 0.385856");
        }
        rise_transition (clk_load_2) {
          values ("0.103083, 0.168024");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.183802, 0.222586");
        }
        fall_transition (clk_load_2) {
          values ("0.0526488, 0.086129");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.316966, 0.386415");
        }
        rise_transition (clk_load_2) {
          values ("0.102731, 0.16794");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.316966, 0.386415");
        }
        rise_transition (clk_load_2) {
          values ("0.102731, 0.16794");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.316966, 0.386415");
        }
        rise_transition (clk_load_2) {
          values ("0.102731, 0.16794");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((((A & B) | (A & C)) | (B & C)))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.316283, 0.385856");
        }
        rise_transition (clk_load_2) {
          values ("0.103083, 0.168024");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.183802, 0.222586");
        }
        fall_transition (clk_load_2) {
          values ("0.0526488, 0.086129");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.316966, 0.386415");
        }
        rise_transition (clk_load_2) {
          values ("0.102731, 0.16794");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.316966, 0.386415");
        }
        rise_transition (clk_load_2) {
          values ("0.102731, 0.16794");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.316966, 0.386415");
        }
        rise_transition (clk_load_2) {
          values ("0.102731, 0.16794");
        }
      }
    }
  }
  cell (clk_nand2_x1) {
    area : 41.1264;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00342008;
      min_pulse_width_low : 0.289668;
      min_pulse_width_high : 0.498605;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00160302;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0199219");
        }
        fall_constraint (scalar) {
          values ("0.0199219");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0013514;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0199219");
        }
        fall_constraint (scalar) {
          values ("0.0199219");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00168714;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.028125");
        }
        fall_constraint (scalar) {
          values ("0.028125");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00203432;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.028125");
        }
        fall_constraint (scalar) {
          values ("0.028125");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A & B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.273397, 0.342141");
        }
        rise_transition (clk_load_2) {
          values ("0.109526, 0.18605");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.182209, 0.221741");
        }
        fall_transition (clk_load_2) {
          values ("0.0614885, 0.095377");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.294971, 0.363924");
        }
        rise_transition (clk_load_2) {
          values ("0.10929, 0.185747");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.294971, 0.363924");
        }
        rise_transition (clk_load_2) {
          values ("0.10929, 0.185747");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(!(A & B))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.273397, 0.342141");
        }
        rise_transition (clk_load_2) {
          values ("0.109526, 0.18605");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.182209, 0.221741");
        }
        fall_transition (clk_load_2) {
          values ("0.0614885, 0.095377");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.294971, 0.363924");
        }
        rise_transition (clk_load_2) {
          values ("0.10929, 0.185747");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.294971, 0.363924");
        }
        rise_transition (clk_load_2) {
          values ("0.10929, 0.185747");
        }
      }
    }
  }
  cell (clk_nand2_x2) {
    area : 41.1264;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00366812;
      min_pulse_width_low : 0.273591;
      min_pulse_width_high : 0.464442;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00159984;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0144531");
        }
        fall_constraint (scalar) {
          values ("0.0144531");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00134822;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0144531");
        }
        fall_constraint (scalar) {
          values ("0.0144531");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00168716;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0199219");
        }
        fall_constraint (scalar) {
          values ("0.0199219");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00203357;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0199219");
        }
        fall_constraint (scalar) {
          values ("0.0199219");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(A & B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.268215, 0.328416");
        }
        rise_transition (clk_load_2) {
          values ("0.100774, 0.163829");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.167758, 0.204777");
        }
        fall_transition (clk_load_2) {
          values ("0.058657, 0.0929818");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.290448, 0.350804");
        }
        rise_transition (clk_load_2) {
          values ("0.100522, 0.163811");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.290448, 0.350804");
        }
        rise_transition (clk_load_2) {
          values ("0.100522, 0.163811");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(!(A & B))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.268215, 0.328416");
        }
        rise_transition (clk_load_2) {
          values ("0.100774, 0.163829");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.167758, 0.204777");
        }
        fall_transition (clk_load_2) {
          values ("0.058657, 0.0929818");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.290448, 0.350804");
        }
        rise_transition (clk_load_2) {
          values ("0.100522, 0.163811");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.290448, 0.350804");
        }
        rise_transition (clk_load_2) {
          values ("0.100522, 0.163811");
        }
      }
    }
  }
  cell (clk_xor2_x1) {
    area : 50.8032;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364045;
      min_pulse_width_low : 0.302922;
      min_pulse_width_high : 0.501594;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00220292;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.059375");
        }
        fall_constraint (scalar) {
          values ("-0.059375");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00221692;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.059375");
        }
        fall_constraint (scalar) {
          values ("-0.059375");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00171286;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0472656");
        }
        fall_constraint (scalar) {
          values ("0.0472656");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00170187;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0472656");
        }
        fall_constraint (scalar) {
          values ("0.0472656");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A ^ B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.288294, 0.360525");
        }
        rise_transition (clk_load_2) {
          values ("0.0981306, 0.172781");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.197309, 0.236853");
        }
        fall_transition (clk_load_2) {
          values ("0.0574363, 0.0906986");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.308268, 0.380786");
        }
        rise_transition (clk_load_2) {
          values ("0.0996149, 0.174767");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.308268, 0.380786");
        }
        rise_transition (clk_load_2) {
          values ("0.0996149, 0.174767");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.308268, 0.380786");
        }
        rise_transition (clk_load_2) {
          values ("0.0996149, 0.174767");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.308268, 0.380786");
        }
        rise_transition (clk_load_2) {
          values ("0.0996149, 0.174767");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((A ^ B))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.288294, 0.360525");
        }
        rise_transition (clk_load_2) {
          values ("0.0981306, 0.172781");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.197309, 0.236853");
        }
        fall_transition (clk_load_2) {
          values ("0.0574363, 0.0906986");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.308268, 0.380786");
        }
        rise_transition (clk_load_2) {
          values ("0.0996149, 0.174767");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.308268, 0.380786");
        }
        rise_transition (clk_load_2) {
          values ("0.0996149, 0.174767");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.308268, 0.380786");
        }
        rise_transition (clk_load_2) {
          values ("0.0996149, 0.174767");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.308268, 0.380786");
        }
        rise_transition (clk_load_2) {
          values ("0.0996149, 0.174767");
        }
      }
    }
  }
  cell (clk_xor2_x2) {
    area : 50.8032;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00428056;
      min_pulse_width_low : 0.287929;
      min_pulse_width_high : 0.429309;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00323119;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0457031");
        }
        fall_constraint (scalar) {
          values ("-0.0457031");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00348998;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0457031");
        }
        fall_constraint (scalar) {
          values ("-0.0457031");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0027767;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.071875");
        }
        fall_constraint (scalar) {
          values ("0.071875");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00223376;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.071875");
        }
        fall_constraint (scalar) {
          values ("0.071875");
        }
      }
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "(A ^ B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.227283, 0.295366");
        }
        rise_transition (clk_load_2) {
          values ("0.0878504, 0.164821");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.204829, 0.236933");
        }
        fall_transition (clk_load_2) {
          values ("0.049921, 0.0707945");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.24405, 0.313127");
        }
        rise_transition (clk_load_2) {
          values ("0.0877478, 0.164613");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.24405, 0.313127");
        }
        rise_transition (clk_load_2) {
          values ("0.0877478, 0.164613");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.24405, 0.313127");
        }
        rise_transition (clk_load_2) {
          values ("0.0877478, 0.164613");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.24405, 0.313127");
        }
        rise_transition (clk_load_2) {
          values ("0.0877478, 0.164613");
        }
      }
    }
    pin (Y_N) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((A ^ B))";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.227283, 0.295366");
        }
        rise_transition (clk_load_2) {
          values ("0.0878504, 0.164821");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.204829, 0.236933");
        }
        fall_transition (clk_load_2) {
          values ("0.049921, 0.0707945");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.24405, 0.313127");
        }
        rise_transition (clk_load_2) {
          values ("0.0877478, 0.164613");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.24405, 0.313127");
        }
        rise_transition (clk_load_2) {
          values ("0.0877478, 0.164613");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.24405, 0.313127");
        }
        rise_transition (clk_load_2) {
          values ("0.0877478, 0.164613");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.24405, 0.313127");
        }
        rise_transition (clk_load_2) {
          values ("0.0877478, 0.164613");
        }
      }
    }
  }
  cell (tap) {
    area : 7.2576;
    is_physical_only : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (fill_1) {
    area : 2.4192;
    is_physical_only : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (fill_2) {
    area : 4.8384;
    is_physical_only : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (fill_4) {
    area : 9.6768;
    is_physical_only : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (endcap_left) {
    area : 2.4192;
    is_physical_only : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
  cell (endcap_right) {
    area : 2.4192;
    is_physical_only : true;
    dont_touch : true;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
  }
}

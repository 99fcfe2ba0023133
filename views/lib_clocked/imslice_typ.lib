/* imslice clocked typ: written by views/clocked_views.py from views/chardata_clocked/typ (ngspice, characterisation/clocked.py); do not edit. */
library (imslice_clocked_typ) {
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
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : typ;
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
      capacitance : 0.00358843;
      min_pulse_width_low : 0.197564;
      min_pulse_width_high : 0.330623;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00152929;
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
      capacitance : 0.00181315;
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
      capacitance : 0.00223845;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0335938");
        }
        fall_constraint (scalar) {
          values ("0.0335938");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00227788;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0335938");
        }
        fall_constraint (scalar) {
          values ("0.0335938");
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
          values ("0.181176, 0.224575");
        }
        rise_transition (clk_load_2) {
          values ("0.0753514, 0.124111");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.130919, 0.157215");
        }
        fall_transition (clk_load_2) {
          values ("0.0413655, 0.0618763");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19098, 0.234619");
        }
        rise_transition (clk_load_2) {
          values ("0.0749325, 0.123631");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19098, 0.234619");
        }
        rise_transition (clk_load_2) {
          values ("0.0749325, 0.123631");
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
          values ("0.181176, 0.224575");
        }
        rise_transition (clk_load_2) {
          values ("0.0753514, 0.124111");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.130919, 0.157215");
        }
        fall_transition (clk_load_2) {
          values ("0.0413655, 0.0618763");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19098, 0.234619");
        }
        rise_transition (clk_load_2) {
          values ("0.0749325, 0.123631");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19098, 0.234619");
        }
        rise_transition (clk_load_2) {
          values ("0.0749325, 0.123631");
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
      capacitance : 0.00260501;
      min_pulse_width_low : 0.195685;
      min_pulse_width_high : 0.258633;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00168133;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00181856;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0012489;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00255157;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00141362;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00213241;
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
          values ("0.140773, 0.177768");
        }
        rise_transition (clk_load_2) {
          values ("0.0607159, 0.099982");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.1282, 0.151878");
        }
        fall_transition (clk_load_2) {
          values ("0.0403042, 0.0593403");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.141472, 0.178555");
        }
        rise_transition (clk_load_2) {
          values ("0.0606563, 0.0998525");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.141472, 0.178555");
        }
        rise_transition (clk_load_2) {
          values ("0.0606563, 0.0998525");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.141472, 0.178555");
        }
        rise_transition (clk_load_2) {
          values ("0.0606563, 0.0998525");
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
          values ("0.140773, 0.177768");
        }
        rise_transition (clk_load_2) {
          values ("0.0607159, 0.099982");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.1282, 0.151878");
        }
        fall_transition (clk_load_2) {
          values ("0.0403042, 0.0593403");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.141472, 0.178555");
        }
        rise_transition (clk_load_2) {
          values ("0.0606563, 0.0998525");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.141472, 0.178555");
        }
        rise_transition (clk_load_2) {
          values ("0.0606563, 0.0998525");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.141472, 0.178555");
        }
        rise_transition (clk_load_2) {
          values ("0.0606563, 0.0998525");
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
      capacitance : 0.00209727;
      min_pulse_width_low : 0.196528;
      min_pulse_width_high : 0.334562;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00194214;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00128554;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00273677;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021818;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00160684;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016427;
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
          values ("0.195953, 0.245127");
        }
        rise_transition (clk_load_2) {
          values ("0.0705876, 0.118606");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.129388, 0.154691");
        }
        fall_transition (clk_load_2) {
          values ("0.0373027, 0.0566409");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.196222, 0.245415");
        }
        rise_transition (clk_load_2) {
          values ("0.0706902, 0.119247");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.196222, 0.245415");
        }
        rise_transition (clk_load_2) {
          values ("0.0706902, 0.119247");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.196222, 0.245415");
        }
        rise_transition (clk_load_2) {
          values ("0.0706902, 0.119247");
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
          values ("0.195953, 0.245127");
        }
        rise_transition (clk_load_2) {
          values ("0.0705876, 0.118606");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.129388, 0.154691");
        }
        fall_transition (clk_load_2) {
          values ("0.0373027, 0.0566409");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.196222, 0.245415");
        }
        rise_transition (clk_load_2) {
          values ("0.0706902, 0.119247");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.196222, 0.245415");
        }
        rise_transition (clk_load_2) {
          values ("0.0706902, 0.119247");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.196222, 0.245415");
        }
        rise_transition (clk_load_2) {
          values ("0.0706902, 0.119247");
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
      capacitance : 0.00236399;
      min_pulse_width_low : 0.182613;
      min_pulse_width_high : 0.316545;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00193825;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00128094;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00273392;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00217798;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00160686;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00164272;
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
          values ("0.194047, 0.237976");
        }
        rise_transition (clk_load_2) {
          values ("0.0658477, 0.107323");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.118051, 0.142505");
        }
        fall_transition (clk_load_2) {
          values ("0.0357551, 0.0544067");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19453, 0.238406");
        }
        rise_transition (clk_load_2) {
          values ("0.0654856, 0.107244");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19453, 0.238406");
        }
        rise_transition (clk_load_2) {
          values ("0.0654856, 0.107244");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19453, 0.238406");
        }
        rise_transition (clk_load_2) {
          values ("0.0654856, 0.107244");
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
          values ("0.194047, 0.237976");
        }
        rise_transition (clk_load_2) {
          values ("0.0658477, 0.107323");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.118051, 0.142505");
        }
        fall_transition (clk_load_2) {
          values ("0.0357551, 0.0544067");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19453, 0.238406");
        }
        rise_transition (clk_load_2) {
          values ("0.0654856, 0.107244");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19453, 0.238406");
        }
        rise_transition (clk_load_2) {
          values ("0.0654856, 0.107244");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.19453, 0.238406");
        }
        rise_transition (clk_load_2) {
          values ("0.0654856, 0.107244");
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
      capacitance : 0.00357004;
      min_pulse_width_low : 0.18466;
      min_pulse_width_high : 0.314346;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00160851;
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
      capacitance : 0.00135765;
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
      capacitance : 0.00174768;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00898438");
        }
        fall_constraint (scalar) {
          values ("0.00898438");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0020865;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00898438");
        }
        fall_constraint (scalar) {
          values ("0.00898438");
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
          values ("0.169444, 0.213261");
        }
        rise_transition (clk_load_2) {
          values ("0.0698963, 0.118773");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.116235, 0.139769");
        }
        fall_transition (clk_load_2) {
          values ("0.0381308, 0.0603977");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.181947, 0.225738");
        }
        rise_transition (clk_load_2) {
          values ("0.0697915, 0.118571");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.181947, 0.225738");
        }
        rise_transition (clk_load_2) {
          values ("0.0697915, 0.118571");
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
          values ("0.169444, 0.213261");
        }
        rise_transition (clk_load_2) {
          values ("0.0698963, 0.118773");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.116235, 0.139769");
        }
        fall_transition (clk_load_2) {
          values ("0.0381308, 0.0603977");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.181947, 0.225738");
        }
        rise_transition (clk_load_2) {
          values ("0.0697915, 0.118571");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.181947, 0.225738");
        }
        rise_transition (clk_load_2) {
          values ("0.0697915, 0.118571");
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
      capacitance : 0.00383564;
      min_pulse_width_low : 0.173472;
      min_pulse_width_high : 0.293387;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00160478;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00898438");
        }
        fall_constraint (scalar) {
          values ("0.00898438");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00135233;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00898438");
        }
        fall_constraint (scalar) {
          values ("0.00898438");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00174777;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0183594");
        }
        fall_constraint (scalar) {
          values ("-0.0183594");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00209898;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0183594");
        }
        fall_constraint (scalar) {
          values ("-0.0183594");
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
          values ("0.167288, 0.205688");
        }
        rise_transition (clk_load_2) {
          values ("0.0647493, 0.105106");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.107796, 0.129558");
        }
        fall_transition (clk_load_2) {
          values ("0.0374616, 0.0585857");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.178824, 0.217205");
        }
        rise_transition (clk_load_2) {
          values ("0.0645103, 0.104941");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.178824, 0.217205");
        }
        rise_transition (clk_load_2) {
          values ("0.0645103, 0.104941");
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
          values ("0.167288, 0.205688");
        }
        rise_transition (clk_load_2) {
          values ("0.0647493, 0.105106");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.107796, 0.129558");
        }
        fall_transition (clk_load_2) {
          values ("0.0374616, 0.0585857");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.178824, 0.217205");
        }
        rise_transition (clk_load_2) {
          values ("0.0645103, 0.104941");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.178824, 0.217205");
        }
        rise_transition (clk_load_2) {
          values ("0.0645103, 0.104941");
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
      capacitance : 0.00379281;
      min_pulse_width_low : 0.192791;
      min_pulse_width_high : 0.313917;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00219941;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0429687");
        }
        fall_constraint (scalar) {
          values ("-0.0429687");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00221092;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0429687");
        }
        fall_constraint (scalar) {
          values ("-0.0429687");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00177367;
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
      capacitance : 0.00176267;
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
      function : "(A ^ B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.176935, 0.22256");
        }
        rise_transition (clk_load_2) {
          values ("0.0623337, 0.110081");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.126321, 0.150254");
        }
        fall_transition (clk_load_2) {
          values ("0.0385785, 0.0568535");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.188484, 0.234382");
        }
        rise_transition (clk_load_2) {
          values ("0.0639906, 0.111701");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.188484, 0.234382");
        }
        rise_transition (clk_load_2) {
          values ("0.0639906, 0.111701");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.188484, 0.234382");
        }
        rise_transition (clk_load_2) {
          values ("0.0639906, 0.111701");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.188484, 0.234382");
        }
        rise_transition (clk_load_2) {
          values ("0.0639906, 0.111701");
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
          values ("0.176935, 0.22256");
        }
        rise_transition (clk_load_2) {
          values ("0.0623337, 0.110081");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.126321, 0.150254");
        }
        fall_transition (clk_load_2) {
          values ("0.0385785, 0.0568535");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.188484, 0.234382");
        }
        rise_transition (clk_load_2) {
          values ("0.0639906, 0.111701");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.188484, 0.234382");
        }
        rise_transition (clk_load_2) {
          values ("0.0639906, 0.111701");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.188484, 0.234382");
        }
        rise_transition (clk_load_2) {
          values ("0.0639906, 0.111701");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.188484, 0.234382");
        }
        rise_transition (clk_load_2) {
          values ("0.0639906, 0.111701");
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
      capacitance : 0.0044687;
      min_pulse_width_low : 0.1909;
      min_pulse_width_high : 0.272199;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00322789;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0347656");
        }
        fall_constraint (scalar) {
          values ("-0.0347656");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00350453;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0347656");
        }
        fall_constraint (scalar) {
          values ("-0.0347656");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00287078;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0582031");
        }
        fall_constraint (scalar) {
          values ("0.0582031");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00233353;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0582031");
        }
        fall_constraint (scalar) {
          values ("0.0582031");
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
          values ("0.142059, 0.185306");
        }
        rise_transition (clk_load_2) {
          values ("0.0567692, 0.105137");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.13078, 0.15116");
        }
        fall_transition (clk_load_2) {
          values ("0.0336184, 0.0451604");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.152403, 0.196166");
        }
        rise_transition (clk_load_2) {
          values ("0.0565215, 0.105413");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.152403, 0.196166");
        }
        rise_transition (clk_load_2) {
          values ("0.0565215, 0.105413");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.152403, 0.196166");
        }
        rise_transition (clk_load_2) {
          values ("0.0565215, 0.105413");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.152403, 0.196166");
        }
        rise_transition (clk_load_2) {
          values ("0.0565215, 0.105413");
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
          values ("0.142059, 0.185306");
        }
        rise_transition (clk_load_2) {
          values ("0.0567692, 0.105137");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.13078, 0.15116");
        }
        fall_transition (clk_load_2) {
          values ("0.0336184, 0.0451604");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.152403, 0.196166");
        }
        rise_transition (clk_load_2) {
          values ("0.0565215, 0.105413");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.152403, 0.196166");
        }
        rise_transition (clk_load_2) {
          values ("0.0565215, 0.105413");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.152403, 0.196166");
        }
        rise_transition (clk_load_2) {
          values ("0.0565215, 0.105413");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.152403, 0.196166");
        }
        rise_transition (clk_load_2) {
          values ("0.0565215, 0.105413");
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

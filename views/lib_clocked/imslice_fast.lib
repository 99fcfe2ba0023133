/* imslice clocked fast: written by views/clocked_views.py from views/chardata_clocked/fast (ngspice, characterisation/clocked.py); do not edit. */
library (imslice_clocked_fast) {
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
  nom_process : 0.8;
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (fast) {
    process : 0.8;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast;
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
      capacitance : 0.00375175;
      min_pulse_width_low : 0.130847;
      min_pulse_width_high : 0.221966;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015401;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00195312");
        }
        fall_constraint (scalar) {
          values ("-0.00195312");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00180458;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.00195312");
        }
        fall_constraint (scalar) {
          values ("-0.00195312");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00230434;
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
      capacitance : 0.00238023;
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
      function : "(A & B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.123338, 0.152078");
        }
        rise_transition (clk_load_2) {
          values ("0.0506771, 0.0820538");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0848198, 0.102064");
        }
        fall_transition (clk_load_2) {
          values ("0.0279437, 0.0414956");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.129972, 0.158339");
        }
        rise_transition (clk_load_2) {
          values ("0.0507856, 0.0810027");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.129972, 0.158339");
        }
        rise_transition (clk_load_2) {
          values ("0.0507856, 0.0810027");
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
          values ("0.123338, 0.152078");
        }
        rise_transition (clk_load_2) {
          values ("0.0506771, 0.0820538");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0848198, 0.102064");
        }
        fall_transition (clk_load_2) {
          values ("0.0279437, 0.0414956");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.129972, 0.158339");
        }
        rise_transition (clk_load_2) {
          values ("0.0507856, 0.0810027");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.129972, 0.158339");
        }
        rise_transition (clk_load_2) {
          values ("0.0507856, 0.0810027");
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
      capacitance : 0.00272298;
      min_pulse_width_low : 0.129389;
      min_pulse_width_high : 0.173837;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00170073;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00181775;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00126223;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00261563;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00148173;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00220189;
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
          values ("0.095215, 0.119867");
        }
        rise_transition (clk_load_2) {
          values ("0.0412496, 0.0666933");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0841192, 0.0987924");
        }
        fall_transition (clk_load_2) {
          values ("0.0286266, 0.0400371");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.0962054, 0.120925");
        }
        rise_transition (clk_load_2) {
          values ("0.042711, 0.0666652");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.0962054, 0.120925");
        }
        rise_transition (clk_load_2) {
          values ("0.042711, 0.0666652");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.0962054, 0.120925");
        }
        rise_transition (clk_load_2) {
          values ("0.042711, 0.0666652");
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
          values ("0.095215, 0.119867");
        }
        rise_transition (clk_load_2) {
          values ("0.0412496, 0.0666933");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0841192, 0.0987924");
        }
        fall_transition (clk_load_2) {
          values ("0.0286266, 0.0400371");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.0962054, 0.120925");
        }
        rise_transition (clk_load_2) {
          values ("0.042711, 0.0666652");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.0962054, 0.120925");
        }
        rise_transition (clk_load_2) {
          values ("0.042711, 0.0666652");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.0962054, 0.120925");
        }
        rise_transition (clk_load_2) {
          values ("0.042711, 0.0666652");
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
      capacitance : 0.00219631;
      min_pulse_width_low : 0.128615;
      min_pulse_width_high : 0.225598;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00194704;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0013074;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00276517;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00222615;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00167455;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017093;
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
          values ("0.133958, 0.166731");
        }
        rise_transition (clk_load_2) {
          values ("0.0486532, 0.0802413");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0843136, 0.100166");
        }
        fall_transition (clk_load_2) {
          values ("0.027453, 0.0380115");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.135086, 0.16756");
        }
        rise_transition (clk_load_2) {
          values ("0.0485963, 0.0800342");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.135086, 0.16756");
        }
        rise_transition (clk_load_2) {
          values ("0.0485963, 0.0800342");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.135086, 0.16756");
        }
        rise_transition (clk_load_2) {
          values ("0.0485963, 0.0800342");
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
          values ("0.133958, 0.166731");
        }
        rise_transition (clk_load_2) {
          values ("0.0486532, 0.0802413");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0843136, 0.100166");
        }
        fall_transition (clk_load_2) {
          values ("0.027453, 0.0380115");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.135086, 0.16756");
        }
        rise_transition (clk_load_2) {
          values ("0.0485963, 0.0800342");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.135086, 0.16756");
        }
        rise_transition (clk_load_2) {
          values ("0.0485963, 0.0800342");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.135086, 0.16756");
        }
        rise_transition (clk_load_2) {
          values ("0.0485963, 0.0800342");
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
      capacitance : 0.00248239;
      min_pulse_width_low : 0.120952;
      min_pulse_width_high : 0.215138;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00194707;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.001282;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00276811;
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00219536;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016742;
    }
    pin (C_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00171052;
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
          values ("0.133227, 0.162158");
        }
        rise_transition (clk_load_2) {
          values ("0.0458546, 0.071897");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.077498, 0.0930616");
        }
        fall_transition (clk_load_2) {
          values ("0.026775, 0.0367165");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.133946, 0.163165");
        }
        rise_transition (clk_load_2) {
          values ("0.046106, 0.0722119");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.133946, 0.163165");
        }
        rise_transition (clk_load_2) {
          values ("0.046106, 0.0722119");
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.133946, 0.163165");
        }
        rise_transition (clk_load_2) {
          values ("0.046106, 0.0722119");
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
          values ("0.133227, 0.162158");
        }
        rise_transition (clk_load_2) {
          values ("0.0458546, 0.071897");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.077498, 0.0930616");
        }
        fall_transition (clk_load_2) {
          values ("0.026775, 0.0367165");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.133946, 0.163165");
        }
        rise_transition (clk_load_2) {
          values ("0.046106, 0.0722119");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.133946, 0.163165");
        }
        rise_transition (clk_load_2) {
          values ("0.046106, 0.0722119");
        }
      }
      timing () {
        related_pin : "C_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.133946, 0.163165");
        }
        rise_transition (clk_load_2) {
          values ("0.046106, 0.0722119");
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
      capacitance : 0.0037393;
      min_pulse_width_low : 0.122393;
      min_pulse_width_high : 0.210946;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00161865;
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
      capacitance : 0.00135172;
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
      capacitance : 0.00181583;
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
      capacitance : 0.00218458;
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
          values ("0.116982, 0.145069");
        }
        rise_transition (clk_load_2) {
          values ("0.0482689, 0.0782577");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0760693, 0.0908567");
        }
        fall_transition (clk_load_2) {
          values ("0.0264449, 0.0393958");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.12399, 0.152632");
        }
        rise_transition (clk_load_2) {
          values ("0.0481754, 0.077482");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.12399, 0.152632");
        }
        rise_transition (clk_load_2) {
          values ("0.0481754, 0.077482");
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
          values ("0.116982, 0.145069");
        }
        rise_transition (clk_load_2) {
          values ("0.0482689, 0.0782577");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0760693, 0.0908567");
        }
        fall_transition (clk_load_2) {
          values ("0.0264449, 0.0393958");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.12399, 0.152632");
        }
        rise_transition (clk_load_2) {
          values ("0.0481754, 0.077482");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.12399, 0.152632");
        }
        rise_transition (clk_load_2) {
          values ("0.0481754, 0.077482");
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
      capacitance : 0.00402423;
      min_pulse_width_low : 0.115852;
      min_pulse_width_high : 0.198606;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00161402;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00351563");
        }
        fall_constraint (scalar) {
          values ("0.00351563");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00134817;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.00351563");
        }
        fall_constraint (scalar) {
          values ("0.00351563");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00181582;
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
      capacitance : 0.00218546;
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
          values ("0.114803, 0.139696");
        }
        rise_transition (clk_load_2) {
          values ("0.0455068, 0.0701618");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0711429, 0.0851582");
        }
        fall_transition (clk_load_2) {
          values ("0.0251054, 0.0384935");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.122119, 0.147426");
        }
        rise_transition (clk_load_2) {
          values ("0.0452755, 0.0700439");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.122119, 0.147426");
        }
        rise_transition (clk_load_2) {
          values ("0.0452755, 0.0700439");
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
          values ("0.114803, 0.139696");
        }
        rise_transition (clk_load_2) {
          values ("0.0455068, 0.0701618");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0711429, 0.0851582");
        }
        fall_transition (clk_load_2) {
          values ("0.0251054, 0.0384935");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.122119, 0.147426");
        }
        rise_transition (clk_load_2) {
          values ("0.0452755, 0.0700439");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.122119, 0.147426");
        }
        rise_transition (clk_load_2) {
          values ("0.0452755, 0.0700439");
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
      capacitance : 0.00396693;
      min_pulse_width_low : 0.127132;
      min_pulse_width_high : 0.210244;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00219864;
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
      capacitance : 0.00220752;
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
      capacitance : 0.00184166;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0117188");
        }
        fall_constraint (scalar) {
          values ("0.0117188");
        }
      }
    }
    pin (B_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00183062;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("0.0117188");
        }
        fall_constraint (scalar) {
          values ("0.0117188");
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
          values ("0.120572, 0.150457");
        }
        rise_transition (clk_load_2) {
          values ("0.0443908, 0.0728741");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.081339, 0.0977091");
        }
        fall_transition (clk_load_2) {
          values ("0.0265507, 0.0386083");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.127911, 0.158371");
        }
        rise_transition (clk_load_2) {
          values ("0.0447237, 0.0740315");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.127911, 0.158371");
        }
        rise_transition (clk_load_2) {
          values ("0.0447237, 0.0740315");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.127911, 0.158371");
        }
        rise_transition (clk_load_2) {
          values ("0.0447237, 0.0740315");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.127911, 0.158371");
        }
        rise_transition (clk_load_2) {
          values ("0.0447237, 0.0740315");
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
          values ("0.120572, 0.150457");
        }
        rise_transition (clk_load_2) {
          values ("0.0443908, 0.0728741");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.081339, 0.0977091");
        }
        fall_transition (clk_load_2) {
          values ("0.0265507, 0.0386083");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.127911, 0.158371");
        }
        rise_transition (clk_load_2) {
          values ("0.0447237, 0.0740315");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.127911, 0.158371");
        }
        rise_transition (clk_load_2) {
          values ("0.0447237, 0.0740315");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.127911, 0.158371");
        }
        rise_transition (clk_load_2) {
          values ("0.0447237, 0.0740315");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.127911, 0.158371");
        }
        rise_transition (clk_load_2) {
          values ("0.0447237, 0.0740315");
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
      capacitance : 0.00468048;
      min_pulse_width_low : 0.125863;
      min_pulse_width_high : 0.182992;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00322747;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0292969");
        }
        fall_constraint (scalar) {
          values ("-0.0292969");
        }
      }
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00352403;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (scalar) {
          values ("-0.0292969");
        }
        fall_constraint (scalar) {
          values ("-0.0292969");
        }
      }
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0029772;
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
      capacitance : 0.00244521;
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
      function : "(A ^ B)";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (clk_load_2) {
          values ("0.0982995, 0.126324");
        }
        rise_transition (clk_load_2) {
          values ("0.0402907, 0.0684806");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0840548, 0.0979851");
        }
        fall_transition (clk_load_2) {
          values ("0.0243011, 0.0301836");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.105359, 0.134049");
        }
        rise_transition (clk_load_2) {
          values ("0.040164, 0.0691797");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.105359, 0.134049");
        }
        rise_transition (clk_load_2) {
          values ("0.040164, 0.0691797");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.105359, 0.134049");
        }
        rise_transition (clk_load_2) {
          values ("0.040164, 0.0691797");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.105359, 0.134049");
        }
        rise_transition (clk_load_2) {
          values ("0.040164, 0.0691797");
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
          values ("0.0982995, 0.126324");
        }
        rise_transition (clk_load_2) {
          values ("0.0402907, 0.0684806");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : falling_edge;
        cell_fall (clk_load_2) {
          values ("0.0840548, 0.0979851");
        }
        fall_transition (clk_load_2) {
          values ("0.0243011, 0.0301836");
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.105359, 0.134049");
        }
        rise_transition (clk_load_2) {
          values ("0.040164, 0.0691797");
        }
      }
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.105359, 0.134049");
        }
        rise_transition (clk_load_2) {
          values ("0.040164, 0.0691797");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.105359, 0.134049");
        }
        rise_transition (clk_load_2) {
          values ("0.040164, 0.0691797");
        }
      }
      timing () {
        related_pin : "B_N";
        timing_sense : positive_unate;
        cell_rise (clk_load_2) {
          values ("0.105359, 0.134049");
        }
        rise_transition (clk_load_2) {
          values ("0.040164, 0.0691797");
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

/* imslice flip-flops fast: written by views/liberty_ff.py from views/chardata_ff/fast; do not edit.
   ngspice on the Magic-extracted (C) layouts; a cell without a layout is characterised from its
   schematic and says so in its area comment. */
library (imslice_ff_fast) {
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
  default_max_transition : 0.32;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  voltage_map (VDD, 1.32);
  voltage_map (VSS, 0);
  operating_conditions (fast) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : fast;
  lu_table_template (delay_template_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2, 3");
  }
  lu_table_template (constraint_template_2x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 2");
    index_2 ("1");
  }
  lu_table_template (constraint_template_1x1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1");
    index_2 ("1");
  }
  cell (dff_r) {
    area : 89.5104; /* Magic-extracted (C) layout of engine v2 (build/fflib) */
    dont_touch : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 32.480835000000006;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015437;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.028125", \
            "0.017188");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.026562", \
            "0.010156");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.097656", \
            "0.142969");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.109375", \
            "0.15625");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015395;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.028125", \
            "0.017188");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.026562", \
            "0.010156");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.097656", \
            "0.142969");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.109375", \
            "0.15625");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0082089;
      clock : true;
      min_pulse_width_high : 0.155527;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0024266;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "0.178906");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "-0.11875");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.14946, 0.16829, 0.21105", \
            "0.17417, 0.19283, 0.23556");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.060264, 0.076225, 0.120315", \
            "0.060053, 0.076113, 0.120273");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.19835, 0.21304, 0.24536", \
            "0.22173, 0.23642, 0.26874");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.0257, 0.040657, 0.080204", \
            "0.025379, 0.040623, 0.080188");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.15589, 0.1716, 0.20519", \
            "0.18699, 0.20269, 0.23628");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.029131, 0.044786, 0.086096", \
            "0.029145, 0.044791, 0.08611");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.18997, 0.20861, 0.25099", \
            "0.21369, 0.2322, 0.27454");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.062885, 0.077099, 0.118022", \
            "0.062705, 0.077025, 0.117901");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.15918, 0.17495, 0.2082", \
            "0.18363, 0.19936, 0.23258");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.022216, 0.036775, 0.075539", \
            "0.021866, 0.036659, 0.075513");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.15507, 0.1798, 0.24051", \
            "0.1862, 0.21093, 0.27164");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.081186, 0.100083, 0.153686", \
            "0.081051, 0.099955, 0.15362");
        }
      }
    }
  }
  cell (dff_s) {
    area : 91.9296; /* Magic-extracted (C) layout of engine v2 (build/fflib) */
    dont_touch : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 32.385625;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016031;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.026562", \
            "0.014844");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.025", \
            "0.009375");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.102344", \
            "0.147656");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.107813", \
            "0.153125");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015378;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.026562", \
            "0.014844");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.025", \
            "0.009375");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.102344", \
            "0.147656");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.107813", \
            "0.153125");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.008093;
      clock : true;
      min_pulse_width_high : 0.152861;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0026147;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "0.191406");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "-0.140625");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.16085, 0.17972, 0.22274", \
            "0.18622, 0.20497, 0.24795");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.060991, 0.076911, 0.120311", \
            "0.061043, 0.076954, 0.120349");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.19528, 0.20985, 0.242", \
            "0.21974, 0.23429, 0.26644");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025941, 0.041166, 0.080555", \
            "0.025799, 0.041083, 0.080612");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.14882, 0.17443, 0.23636", \
            "0.18025, 0.20584, 0.26776");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.076787, 0.099858, 0.158351", \
            "0.076699, 0.099781, 0.158299");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.18608, 0.20489, 0.24769", \
            "0.21099, 0.22969, 0.27244");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.06287, 0.076967, 0.117777", \
            "0.06276, 0.076887, 0.117682");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.16814, 0.18384, 0.21702", \
            "0.19306, 0.20876, 0.24194");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.022855, 0.037496, 0.076359", \
            "0.022582, 0.037416, 0.076371");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.14862, 0.16571, 0.2006", \
            "0.18001, 0.19709, 0.23198");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.026134, 0.041726, 0.082625", \
            "0.026137, 0.041749, 0.082633");
        }
      }
    }
  }
  cell (dff_rs) {
    area : 101.6064; /* Magic-extracted (C) layout of engine v2 (build/fflib) */
    dont_touch : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 38.78194249999999;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0020847;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.025781", \
            "0.007031");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.03125", \
            "0.007813");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.117969", \
            "0.163281");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.107813", \
            "0.152344");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021595;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.025781", \
            "0.007031");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.03125", \
            "0.007813");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.117969", \
            "0.163281");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.107813", \
            "0.152344");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0076154;
      clock : true;
      min_pulse_width_high : 0.164414;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0055061;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "0.229687");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "-0.173437");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0025632;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "0.211719");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "-0.152344");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.18964, 0.20871, 0.25233", \
            "0.21481, 0.23384, 0.27748");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.053837, 0.069831, 0.113713", \
            "0.053672, 0.069685, 0.113645");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.18552, 0.20037, 0.23276", \
            "0.20843, 0.22323, 0.25562");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025184, 0.040493, 0.079911", \
            "0.024969, 0.040304, 0.079876");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.19988, 0.21568, 0.24934", \
            "0.23319, 0.24899, 0.28265");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.029478, 0.045237, 0.086474", \
            "0.029481, 0.045245, 0.086478");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.15768, 0.18163, 0.24059", \
            "0.1904, 0.21433, 0.27329");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.063399, 0.083534, 0.14171", \
            "0.063373, 0.083509, 0.141696");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.17496, 0.19392, 0.23663", \
            "0.19809, 0.2169, 0.25957");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.061815, 0.076233, 0.117468", \
            "0.061679, 0.076202, 0.117398");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.18856, 0.20291, 0.23509", \
            "0.21344, 0.22779, 0.25998");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025064, 0.039936, 0.080106", \
            "0.024783, 0.039984, 0.080143");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.19758, 0.22252, 0.28321", \
            "0.2309, 0.25584, 0.31653");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.077678, 0.096353, 0.15183", \
            "0.077675, 0.096342, 0.151826");
        }
      }
      timing () {
        related_pin : "SET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.15402, 0.16896, 0.20194", \
            "0.18671, 0.20165, 0.23463");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025419, 0.041303, 0.083373", \
            "0.025446, 0.041311, 0.083382");
        }
      }
    }
  }
  cell (edff) {
    area : 101.6064; /* Magic-extracted (C) layout of engine v2 (build/fflib) */
    dont_touch : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 105.80850750000002;
    ff (IQ, IQN) {
      next_state : "(EN*D)+(!EN*IQ)";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016177;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.05", \
            "-0.011719");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.050781", \
            "-0.017187");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.159375", \
            "0.217187");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.167187", \
            "0.226562");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015676;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.05", \
            "-0.011719");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.050781", \
            "-0.017187");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.159375", \
            "0.217187");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.167187", \
            "0.226562");
        }
      }
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0014716;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.039062", \
            "-0.003906");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.039844", \
            "-0.007812");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.141406", \
            "0.20625");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.145313", \
            "0.208594");
        }
      }
    }
    pin (EN_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0014116;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.039062", \
            "-0.003906");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.039844", \
            "-0.007812");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.141406", \
            "0.20625");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.145313", \
            "0.208594");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0081366;
      clock : true;
      min_pulse_width_high : 0.246172;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.26372, 0.28321, 0.32912", \
            "0.2868, 0.30617, 0.35193");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.068355, 0.086347, 0.132313", \
            "0.068123, 0.086221, 0.132264");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.2957, 0.30861, 0.33905", \
            "0.3171, 0.33001, 0.36042");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.03878, 0.054174, 0.093608", \
            "0.038514, 0.053926, 0.093518");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.29184, 0.31059, 0.3544", \
            "0.3133, 0.33197, 0.37564");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.080293, 0.093663, 0.131858", \
            "0.079986, 0.093412, 0.131759");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.25364, 0.26699, 0.29814", \
            "0.27684, 0.29017, 0.32128");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.03489, 0.049934, 0.089997", \
            "0.034543, 0.049744, 0.089864");
        }
      }
    }
  }
  cell (sdff) {
    area : 116.1216; /* Magic-extracted (C) layout of engine v2 (build/fflib) */
    dont_touch : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 105.8281;
    ff (IQ, IQN) {
      next_state : "(SE*SI)+(!SE*D)";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0028967;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.048437", \
            "-0.007031");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.045312", \
            "-0.017187");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.1375", \
            "0.198438");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.15625", \
            "0.205469");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0019982;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.048437", \
            "-0.007031");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.045312", \
            "-0.017187");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.1375", \
            "0.198438");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.15625", \
            "0.205469");
        }
      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0024945;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.048437", \
            "-0.008594");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.046875", \
            "-0.011719");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.148437", \
            "0.202344");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.147656", \
            "0.200781");
        }
      }
    }
    pin (SI_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0018624;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.048437", \
            "-0.008594");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.046875", \
            "-0.011719");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.148437", \
            "0.202344");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.147656", \
            "0.200781");
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016932;
    }
    pin (SE_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017993;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0079597;
      clock : true;
      min_pulse_width_high : 0.215068;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.23139, 0.25189, 0.29793", \
            "0.25412, 0.27448, 0.32039");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.065922, 0.082616, 0.125407", \
            "0.065503, 0.082337, 0.125245");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.25847, 0.27317, 0.30562", \
            "0.2801, 0.29478, 0.32723");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.029173, 0.044593, 0.084232", \
            "0.028981, 0.044369, 0.084157");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.25185, 0.27176, 0.31671", \
            "0.27359, 0.29341, 0.33831");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.067112, 0.081963, 0.122575", \
            "0.066932, 0.081807, 0.122472");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.22879, 0.24448, 0.27775", \
            "0.25154, 0.26719, 0.30044");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.026534, 0.041199, 0.080457", \
            "0.026118, 0.04095, 0.080312");
        }
      }
    }
  }
}

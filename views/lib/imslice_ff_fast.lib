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
    cell_leakage_power : 32.828390000000006;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0015703;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.026562", \
            "0.017188");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.025", \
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
            "0.096094", \
            "0.140625");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.113672", \
            "0.161133");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016406;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.026562", \
            "0.017188");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.025", \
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
            "0.096094", \
            "0.140625");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.113672", \
            "0.161133");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0082272;
      clock : true;
      min_pulse_width_high : 0.167969;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0024447;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "0.181152");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "-0.114844");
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
            "0.14467, 0.16361, 0.20637", \
            "0.16945, 0.18823, 0.23096");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.058138, 0.074189, 0.118297", \
            "0.057892, 0.074081, 0.118254");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.21282, 0.22799, 0.26064", \
            "0.23697, 0.25214, 0.28479");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025578, 0.040542, 0.07979", \
            "0.025343, 0.040543, 0.079812");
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
            "0.16056, 0.17682, 0.21082", \
            "0.19168, 0.20794, 0.24194");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.028816, 0.044553, 0.085614", \
            "0.028819, 0.044574, 0.085624");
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
            "0.20303, 0.22221, 0.26517", \
            "0.22753, 0.2467, 0.2896");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.064086, 0.078655, 0.1191", \
            "0.063954, 0.078506, 0.11896");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.15386, 0.16971, 0.20293", \
            "0.1784, 0.1942, 0.2274");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.021538, 0.036176, 0.074924", \
            "0.021214, 0.036021, 0.07488");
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
            "0.15678, 0.18203, 0.243", \
            "0.18792, 0.21318, 0.27415");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.08284, 0.102264, 0.155168", \
            "0.082691, 0.102126, 0.155091");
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
    cell_leakage_power : 32.0895375;
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      preset : "!SET_B";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017011;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.027344", \
            "0.0125");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.026562", \
            "0.008594");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.107227", \
            "0.15293");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.108398", \
            "0.153516");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016148;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.027344", \
            "0.0125");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.026562", \
            "0.008594");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.107227", \
            "0.15293");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.108398", \
            "0.153516");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0076073;
      clock : true;
      min_pulse_width_high : 0.159082;
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0022878;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "0.2021");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "-0.145313");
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
            "0.17226, 0.19148, 0.23473", \
            "0.19749, 0.21666, 0.25988");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.060827, 0.076294, 0.118475", \
            "0.060811, 0.076253, 0.118424");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.19856, 0.21395, 0.24676", \
            "0.22245, 0.23783, 0.27064");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025019, 0.039956, 0.079211", \
            "0.024724, 0.039958, 0.079266");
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
            "0.14667, 0.17239, 0.23402", \
            "0.17759, 0.20332, 0.26494");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.076031, 0.098079, 0.15453", \
            "0.07593, 0.097981, 0.154473");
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
            "0.18968, 0.20924, 0.25283", \
            "0.21397, 0.23342, 0.27696");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.063291, 0.077884, 0.118718", \
            "0.063188, 0.077851, 0.11864");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.1799, 0.1957, 0.22872", \
            "0.20477, 0.22053, 0.25353");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.022968, 0.03785, 0.076694", \
            "0.022749, 0.037744, 0.076737");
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
            "0.14852, 0.16562, 0.20023", \
            "0.17941, 0.19652, 0.23113");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025938, 0.04174, 0.082659", \
            "0.025992, 0.041759, 0.082661");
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
    cell_leakage_power : 43.962087499999996;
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
      capacitance : 0.0023039;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.025", \
            "0.007813");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.030469", \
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
            "0.125391", \
            "0.170508");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.099023", \
            "0.144141");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023425;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.025", \
            "0.007813");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.030469", \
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
            "0.125391", \
            "0.170508");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.099023", \
            "0.144141");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0077036;
      clock : true;
      min_pulse_width_high : 0.16708;
    }
    pin (RESET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0064705;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "0.217969");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "-0.172656");
        }
      }
    }
    pin (SET_B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00241;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "0.198291");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (constraint_template_1x1) {
          index_1 ("0.0186");
          index_2 ("0.0186");
          values ( \
            "-0.1375");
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
            "0.19621, 0.21521, 0.25875", \
            "0.22054, 0.23949, 0.283");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.056187, 0.072342, 0.116034", \
            "0.055981, 0.072208, 0.115996");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.17661, 0.19169, 0.22435", \
            "0.20071, 0.21574, 0.24839");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025594, 0.040902, 0.080324", \
            "0.025417, 0.040745, 0.080275");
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
            "0.19923, 0.21523, 0.24915", \
            "0.23193, 0.24792, 0.28184");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.030637, 0.046509, 0.087716", \
            "0.030634, 0.046503, 0.087716");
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
            "0.15738, 0.18147, 0.24066", \
            "0.18988, 0.21396, 0.27313");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.065641, 0.086443, 0.145072", \
            "0.06561, 0.086439, 0.145064");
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
            "0.16205, 0.18112, 0.22373", \
            "0.18638, 0.20534, 0.24788");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.065783, 0.080076, 0.120905", \
            "0.065661, 0.080019, 0.120853");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.19583, 0.21046, 0.24285", \
            "0.21993, 0.23453, 0.26693");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025166, 0.040275, 0.079924", \
            "0.025098, 0.040125, 0.079916");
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
            "0.19488, 0.21981, 0.28051", \
            "0.22759, 0.25252, 0.31321");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.084737, 0.103426, 0.157692", \
            "0.084703, 0.103422, 0.157682");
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
            "0.15437, 0.16977, 0.20322", \
            "0.18685, 0.20225, 0.23569");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.026115, 0.041844, 0.083579", \
            "0.02614, 0.041855, 0.083576");
        }
      }
    }
  }
  cell (edff) {
    area : 96.768; /* Magic-extracted (C) layout of engine v2 (build/fflib) */
    dont_touch : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 99.00186;
    ff (IQ, IQN) {
      next_state : "(EN*D)+(!EN*IQ)";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0021078;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.044531", \
            "-0.013281");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.046094", \
            "-0.010156");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.159961", \
            "0.217383");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.14707", \
            "0.203906");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0020103;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.044531", \
            "-0.013281");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.046094", \
            "-0.010156");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.159961", \
            "0.217383");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.14707", \
            "0.203906");
        }
      }
    }
    pin (EN) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0016431;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.035156", \
            "-0.003906");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.0375", \
            "-0.002344");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.146484", \
            "0.20625");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.12832", \
            "0.188672");
        }
      }
    }
    pin (EN_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0017072;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.035156", \
            "-0.003906");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.0375", \
            "-0.002344");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.146484", \
            "0.20625");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.12832", \
            "0.188672");
        }
      }
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0073711;
      clock : true;
      min_pulse_width_high : 0.226621;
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
            "0.26278, 0.28183, 0.32661", \
            "0.28341, 0.30244, 0.34715");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.069729, 0.08608, 0.129872", \
            "0.069542, 0.08592, 0.129841");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.25742, 0.27118, 0.30286", \
            "0.28077, 0.29448, 0.32608");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.037143, 0.052327, 0.091519", \
            "0.036798, 0.05206, 0.09137");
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
            "0.25297, 0.27213, 0.31665", \
            "0.27623, 0.29525, 0.33957");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.077267, 0.091478, 0.131458", \
            "0.076942, 0.091242, 0.131374");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.25979, 0.27329, 0.30467", \
            "0.2805, 0.29401, 0.3254");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.035979, 0.051098, 0.091018", \
            "0.035716, 0.050964, 0.090926");
        }
      }
    }
  }
  cell (sdff) {
    area : 96.768; /* Magic-extracted (C) layout of engine v2 (build/fflib) */
    dont_touch : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    cell_leakage_power : 137.4999125;
    ff (IQ, IQN) {
      next_state : "(SE*SI)+(!SE*D)";
      clocked_on : "CLK";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0027146;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.035156", \
            "0.004688");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.036719", \
            "0.002344");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.12832", \
            "0.176367");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.122461", \
            "0.172266");
        }
      }
    }
    pin (D_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0023609;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.035156", \
            "0.004688");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.036719", \
            "0.002344");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.12832", \
            "0.176367");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.122461", \
            "0.172266");
        }
      }
    }
    pin (SI) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0029211;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.039062", \
            "0.002344");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.039844", \
            "-0.003125");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.13418", \
            "0.178711");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.129492", \
            "0.174609");
        }
      }
    }
    pin (SI_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.003012;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.039062", \
            "0.002344");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "-0.039844", \
            "-0.003125");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.13418", \
            "0.178711");
        }
        fall_constraint (constraint_template_2x1) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.0186");
          values ( \
            "0.129492", \
            "0.174609");
        }
      }
    }
    pin (SE) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0020844;
    }
    pin (SE_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0018074;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.010689;
      clock : true;
      min_pulse_width_high : 0.181299;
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
            "0.19624, 0.21634, 0.26188", \
            "0.21345, 0.23343, 0.27882");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.062024, 0.078618, 0.121755", \
            "0.061661, 0.078249, 0.121464");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.22065, 0.23546, 0.26783", \
            "0.23745, 0.25224, 0.28458");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.027359, 0.042697, 0.082158", \
            "0.027036, 0.042519, 0.082062");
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
            "0.20762, 0.22727, 0.27102", \
            "0.22458, 0.2441, 0.28775");
        }
        rise_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.067304, 0.081155, 0.120683", \
            "0.066834, 0.080865, 0.120547");
        }
        cell_fall (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.19415, 0.20937, 0.24215", \
            "0.21137, 0.22657, 0.25934");
        }
        fall_transition (delay_template_2x3) {
          index_1 ("0.0186, 0.1");
          index_2 ("0.002, 0.01, 0.03");
          values ( \
            "0.025218, 0.040364, 0.080041", \
            "0.02508, 0.040117, 0.07991");
        }
      }
    }
  }
}

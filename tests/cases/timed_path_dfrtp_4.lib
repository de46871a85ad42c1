/*
  Test input for the timed-path tests, not a characterised library. Cell sky130_fd_sc_hd__dfxtp_1 is the one
  of the committed sample at tt_025C_1v80 (run r13). The numbers of cell sky130_fd_sc_hd__dfrtp_4 were made up
  for the tests from the linear formulas below, and none was measured. In the CLK to Q tables s is the clock
  slew and c the load; in the constraint tables c_s is the clock slew and d_s the data slew (ns, pF, ns):
    cell_rise 0.35 + 0.15 s + 2.0 c, cell_fall 0.40 + 0.15 s + 1.0 c,
    rise_transition 0.03 + 4.5 c, fall_transition 0.02 + 2.0 c,
    setup_rising rise_constraint 0.05 + 0.1 d_s - 0.05 c_s, fall_constraint 0.1 + 0.3 d_s - 0.05 c_s,
    hold_rising rise_constraint -0.04 - 0.1 d_s + 0.05 c_s, fall_constraint -0.08 - 0.3 d_s + 0.05 c_s,
    pin capacitance CLK 0.002 pF, D 0.002 pF, RESET_B 0.003 pF, area 25.0.
*/
library ("ugrol_sky130_fd_sc_hd__tt_025C_1v80") {
  technology ("cmos");
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.8;
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  operating_conditions ("tt_025C_1v80") {
    process : 1;
    temperature : 25;
    voltage : 1.8;
  }
  default_operating_conditions : "tt_025C_1v80";
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2, 3, 4, 5, 6, 7, 8");
    index_2 ("1, 2, 3");
  }
  lu_table_template ("input_net_transition_7_x_total_output_net_capacitance_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("related_pin_transition_7_x_constrained_pin_transition_7") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("input_net_transition_4_x_total_output_net_capacitance_5") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4");
    index_2 ("1, 2, 3, 4, 5");
  }
  lu_table_template ("related_pin_transition_3_x_constrained_pin_transition_3") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "ramp";
    index_1 ("0.01, 0.0230506, 0.0531329, 0.1224745, 0.2823108, 0.5, 0.6507428, 1.5");
    index_2 ("0, 0.5, 1");
    values ("0, 0.0083333333, 0.016666667", \
      "0, 0.019208818, 0.038417635", \
      "0, 0.04427744, 0.088554881", \
      "0, 0.10206207, 0.20412415", \
      "0, 0.23525901, 0.47051801", \
      "0, 0.41666667, 0.83333333", \
      "0, 0.54228568, 1.0845714", \
      "0, 1.25, 2.5");
  }
  cell ("sky130_fd_sc_hd__dfxtp_1") {
    area : 20.0192;
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.00203684;
      rise_capacitance : 0.00203684;
      fall_capacitance : 0.00203684;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.001829055;
      rise_capacitance : 0.00182841;
      fall_capacitance : 0.0018297;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("related_pin_transition_7_x_constrained_pin_transition_7") {
          index_1 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.3775, 0.5, 1, 1.5");
          values ("0.0412905, 0.0808385, 0.108014, 0.127667, 0.143099, 0.179858, 0.195224", \
            "0.0126547, 0.0520501, 0.0775637, 0.0959584, 0.109838, 0.144173, 0.158192", \
            "-0.00151435, 0.0371027, 0.0622643, 0.0799008, 0.0935783, 0.12648, 0.139632", \
            "-0.0164601, 0.0211108, 0.045681, 0.0629945, 0.0763896, 0.108018, 0.12072", \
            "-0.0231619, 0.0134754, 0.0381738, 0.0551589, 0.0681505, 0.0993253, 0.111503", \
            "-0.0250134, 0.0108494, 0.0352637, 0.0522476, 0.0651875, 0.0960582, 0.108072", \
            "-0.0204411, 0.0147887, 0.0384853, 0.0555902, 0.0685795, 0.0988346, 0.110417");
        }
        fall_constraint ("related_pin_transition_7_x_constrained_pin_transition_7") {
          index_1 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.255, 0.31625, 0.3775, 0.5, 1, 1.5");
          values ("0.0986471, 0.211266, 0.239688, 0.267204, 0.31987, 0.500277, 0.648385", \
            "0.0610199, 0.173283, 0.201696, 0.228866, 0.280728, 0.45946, 0.606599", \
            "0.0333697, 0.145151, 0.1728, 0.199721, 0.250989, 0.429096, 0.576378", \
            "-0.0041242, 0.107866, 0.135116, 0.161351, 0.211922, 0.388667, 0.535964", \
            "-0.0303832, 0.0823762, 0.109362, 0.135236, 0.185229, 0.361052, 0.507915", \
            "-0.0491929, 0.0641959, 0.0908538, 0.116611, 0.166175, 0.341019, 0.487575", \
            "-0.0726175, 0.0403437, 0.0669613, 0.0925719, 0.141889, 0.31533, 0.461252");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("related_pin_transition_7_x_constrained_pin_transition_7") {
          index_1 ("0.01, 0.1325, 0.255, 0.5, 1, 1.25, 1.5");
          index_2 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          values ("-0.0341731, -0.073701, -0.0992241, -0.130997, -0.150854, -0.163071, -0.173895", \
            "-0.00610802, -0.045, -0.0692549, -0.0993177, -0.117795, -0.129392, -0.140148", \
            "0.00789133, -0.0303671, -0.0543014, -0.083742, -0.102119, -0.113506, -0.123751", \
            "0.0217511, -0.0150312, -0.0389567, -0.0678763, -0.08572, -0.0966793, -0.107084", \
            "0.0290143, -0.00643533, -0.0300375, -0.0589989, -0.0765087, -0.0872931, -0.0975262", \
            "0.027203, -0.00797895, -0.0313808, -0.0601677, -0.077735, -0.0887449, -0.0986982", \
            "0.0229918, -0.0113893, -0.0350377, -0.0638103, -0.0813503, -0.0921988, -0.102322");
        }
        fall_constraint ("related_pin_transition_7_x_constrained_pin_transition_7") {
          index_1 ("0.01, 0.1325, 0.255, 0.5, 0.75, 1, 1.5");
          index_2 ("0.01, 0.255, 0.3775, 0.43875, 0.5, 1, 1.5");
          values ("-0.0749066, -0.187429, -0.242392, -0.268062, -0.292976, -0.464408, -0.60417", \
            "-0.0366483, -0.148255, -0.20254, -0.228326, -0.253006, -0.424627, -0.565323", \
            "-0.00845558, -0.11945, -0.172968, -0.198459, -0.222943, -0.393913, -0.535228", \
            "0.0304385, -0.0818927, -0.134469, -0.159247, -0.18372, -0.353587, -0.494917", \
            "0.0570567, -0.0562676, -0.108289, -0.133349, -0.157272, -0.326152, -0.467427", \
            "0.0755946, -0.0377564, -0.089681, -0.114486, -0.138441, -0.306948, -0.44761", \
            "0.0981164, -0.014266, -0.066005, -0.0905335, -0.114142, -0.281969, -0.422161");
        }
      }
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("input_net_transition_7_x_total_output_net_capacitance_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.271783, 0.279027, 0.296163, 0.33851, 0.447212, 0.729585, 1.46753", \
            "0.27651, 0.283754, 0.30089, 0.343233, 0.45194, 0.73432, 1.47226", \
            "0.287548, 0.294782, 0.311918, 0.35427, 0.462976, 0.74535, 1.4833", \
            "0.312772, 0.320014, 0.337152, 0.379497, 0.488203, 0.7704, 1.50849", \
            "0.35848, 0.365714, 0.382854, 0.425194, 0.533904, 0.816101, 1.55408", \
            "0.421127, 0.428373, 0.445522, 0.48787, 0.596556, 0.878765, 1.61672", \
            "0.494, 0.50126, 0.51842, 0.56075, 0.66944, 0.95167, 1.68961");
        }
        cell_fall ("input_net_transition_7_x_total_output_net_capacitance_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.287039, 0.292329, 0.303444, 0.326068, 0.375686, 0.49898, 0.82086", \
            "0.291722, 0.297018, 0.308115, 0.330742, 0.380375, 0.50368, 0.82553", \
            "0.302567, 0.307865, 0.318963, 0.341614, 0.391239, 0.51451, 0.83639", \
            "0.327319, 0.332626, 0.343717, 0.366355, 0.415965, 0.539176, 0.8611", \
            "0.37165, 0.37695, 0.38804, 0.41069, 0.46031, 0.58356, 0.90507", \
            "0.43163, 0.43692, 0.44803, 0.47067, 0.52029, 0.64355, 0.96543", \
            "0.49924, 0.50454, 0.51565, 0.53829, 0.58791, 0.71118, 1.03305");
        }
        rise_transition ("input_net_transition_7_x_total_output_net_capacitance_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.025648, 0.033255, 0.053924, 0.110945, 0.263379, 0.66411, 1.7152", \
            "0.025643, 0.033255, 0.053924, 0.110945, 0.263376, 0.66411, 1.7152", \
            "0.025645, 0.033234, 0.053934, 0.110949, 0.263376, 0.6641, 1.7152", \
            "0.025654, 0.033259, 0.053925, 0.110946, 0.263378, 0.664108, 1.7152", \
            "0.025654, 0.033251, 0.053904, 0.110958, 0.263376, 0.664106, 1.7152", \
            "0.025706, 0.033296, 0.053949, 0.110958, 0.263373, 0.664111, 1.7152", \
            "0.02579, 0.03337, 0.05401, 0.11096, 0.2634, 0.66412, 1.71521");
        }
        fall_transition ("input_net_transition_7_x_total_output_net_capacitance_7") {
          index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5");
          index_2 ("0.0005, 0.00131045, 0.00343455, 0.00900162, 0.0235923, 0.0618331, 0.162058");
          values ("0.018268, 0.021986, 0.030836, 0.052595, 0.110416, 0.26918, 0.69213", \
            "0.018272, 0.021988, 0.030826, 0.052608, 0.110415, 0.26917, 0.69212", \
            "0.018269, 0.021991, 0.030835, 0.052603, 0.110411, 0.26918, 0.69213", \
            "0.01827, 0.021992, 0.030833, 0.052602, 0.110415, 0.26918, 0.69212", \
            "0.01828, 0.02198, 0.03083, 0.05262, 0.11039, 0.26918, 0.69213", \
            "0.01828, 0.02199, 0.03083, 0.05263, 0.11039, 0.26918, 0.69213", \
            "0.01829, 0.02201, 0.03084, 0.05263, 0.11039, 0.26918, 0.69213");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__dfrtp_4") {
    area : 25.0;
    ff ("IQ", "IQN") {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pg_pin ("VPWR") {
      pg_type : primary_power;
      related_bias_pin : "VPB";
      voltage_name : "VPWR";
    }
    pg_pin ("VGND") {
      pg_type : primary_ground;
      related_bias_pin : "VNB";
      voltage_name : "VGND";
    }
    pg_pin ("VPB") {
      pg_type : nwell;
      voltage_name : "VPB";
    }
    pg_pin ("VNB") {
      pg_type : pwell;
      voltage_name : "VNB";
    }
    pin ("CLK") {
      direction : input;
      clock : true;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("D") {
      direction : input;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint ("related_pin_transition_3_x_constrained_pin_transition_3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.0505, 0.0995, 0.1995", \
            "0.026, 0.075, 0.175", \
            "-0.024, 0.025, 0.125");
        }
        fall_constraint ("related_pin_transition_3_x_constrained_pin_transition_3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("0.1025, 0.2495, 0.5495", \
            "0.078, 0.225, 0.525", \
            "0.028, 0.175, 0.475");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint ("related_pin_transition_3_x_constrained_pin_transition_3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0405, -0.0895, -0.1895", \
            "-0.016, -0.065, -0.165", \
            "0.034, -0.015, -0.115");
        }
        fall_constraint ("related_pin_transition_3_x_constrained_pin_transition_3") {
          index_1 ("0.01, 0.5, 1.5");
          index_2 ("0.01, 0.5, 1.5");
          values ("-0.0825, -0.2295, -0.5295", \
            "-0.058, -0.205, -0.505", \
            "-0.008, -0.155, -0.455");
        }
      }
    }
    pin ("RESET_B") {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.003;
      fall_capacitance : 0.003;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Q") {
      direction : output;
      function : "IQ";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise ("input_net_transition_4_x_total_output_net_capacitance_5") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.05, 0.1, 0.3");
          values ("0.3525, 0.3715, 0.4515, 0.5515, 0.9515", \
            "0.366, 0.385, 0.465, 0.565, 0.965", \
            "0.426, 0.445, 0.525, 0.625, 1.025", \
            "0.576, 0.595, 0.675, 0.775, 1.175");
        }
        cell_fall ("input_net_transition_4_x_total_output_net_capacitance_5") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.05, 0.1, 0.3");
          values ("0.402, 0.4115, 0.4515, 0.5015, 0.7015", \
            "0.4155, 0.425, 0.465, 0.515, 0.715", \
            "0.4755, 0.485, 0.525, 0.575, 0.775", \
            "0.6255, 0.635, 0.675, 0.725, 0.925");
        }
        rise_transition ("input_net_transition_4_x_total_output_net_capacitance_5") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.05, 0.1, 0.3");
          values ("0.03225, 0.075, 0.255, 0.48, 1.38", \
            "0.03225, 0.075, 0.255, 0.48, 1.38", \
            "0.03225, 0.075, 0.255, 0.48, 1.38", \
            "0.03225, 0.075, 0.255, 0.48, 1.38");
        }
        fall_transition ("input_net_transition_4_x_total_output_net_capacitance_5") {
          index_1 ("0.01, 0.1, 0.5, 1.5");
          index_2 ("0.0005, 0.01, 0.05, 0.1, 0.3");
          values ("0.021, 0.04, 0.12, 0.22, 0.62", \
            "0.021, 0.04, 0.12, 0.22, 0.62", \
            "0.021, 0.04, 0.12, 0.22, 0.62", \
            "0.021, 0.04, 0.12, 0.22, 0.62");
        }
      }
    }
  }
}

library (vicorner_sg13g2_typ_1p20V_25C) {
  comment : "vicorner 0.1.0: predicted for typ_1p20V_25C (tt, 1.2 V, 25 C) from ngspice runs at the tt anchors 1.2 V -40 C, 1.2 V 55 C, 1.2 V 150 C, 1.35 V -40 C, 1.35 V 55 C, 1.35 V 150 C, 1.5 V -40 C, 1.5 V 55 C, 1.5 V 150 C; forms: delays biquad_logv (linear), transitions and capacitances biquad_logv (log); flags: none";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  cell (sg13g2_nand3b_1) {
    area : 12.7008;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    pin (A_N) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00279871;
      rise_capacitance : 0.00279861;
      fall_capacitance : 0.00279882;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00365541;
      rise_capacitance : 0.00369275;
      fall_capacitance : 0.00361807;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00364194;
      rise_capacitance : 0.0036838;
      fall_capacitance : 0.00360008;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!(!A_N*B*C)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A_N";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511638, 0.115079, 0.158101, 0.229082, 0.347823, 0.545816, 0.87584", \
            "0.0831227, 0.147356, 0.190542, 0.261699, 0.380618, 0.578692, 0.908744", \
            "0.10601, 0.170853, 0.213993, 0.285158, 0.404102, 0.602172, 0.932228", \
            "0.138749, 0.204931, 0.248199, 0.319321, 0.438116, 0.636127, 0.966142", \
            "0.183094, 0.253478, 0.296393, 0.367419, 0.486326, 0.684202, 1.01403", \
            "0.241867, 0.322535, 0.365417, 0.436139, 0.554697, 0.752484, 1.08237", \
            "0.319483, 0.420156, 0.465293, 0.536705, 0.655983, 0.854083, 1.18365" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204002, 0.108835, 0.171085, 0.27407, 0.446499, 0.733926, 1.21294", \
            "0.0216134, 0.108847, 0.1711, 0.274072, 0.446499, 0.733911, 1.21295", \
            "0.024763, 0.109307, 0.171243, 0.274097, 0.446517, 0.733926, 1.21295", \
            "0.0314337, 0.110779, 0.172207, 0.27469, 0.446728, 0.733914, 1.21295", \
            "0.0423787, 0.113834, 0.173906, 0.276022, 0.447746, 0.734577, 1.21309", \
            "0.0583939, 0.122668, 0.178926, 0.278611, 0.449551, 0.735994, 1.21411", \
            "0.0826092, 0.145406, 0.194869, 0.288705, 0.456223, 0.740434, 1.21675" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0745474, 0.211493, 0.304612, 0.458289, 0.715367, 1.14406, 1.85855", \
            "0.104046, 0.241405, 0.334871, 0.488902, 0.746357, 1.1752, 1.88976", \
            "0.125081, 0.262357, 0.355907, 0.510052, 0.767631, 1.19654, 1.91114", \
            "0.154358, 0.291542, 0.384968, 0.539082, 0.796686, 1.22564, 1.94029", \
            "0.192891, 0.329665, 0.42318, 0.577472, 0.834922, 1.26383, 1.97846", \
            "0.240664, 0.380152, 0.473036, 0.626871, 0.884509, 1.31342, 2.02786", \
            "0.29563, 0.446083, 0.53889, 0.692652, 0.949804, 1.37842, 2.09307" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0384223, 0.215439, 0.338586, 0.5422, 0.883119, 1.45128, 2.3982", \
            "0.0387653, 0.215443, 0.338588, 0.542215, 0.883133, 1.45128, 2.3982", \
            "0.0406038, 0.21547, 0.338612, 0.542217, 0.883113, 1.45128, 2.3982", \
            "0.0441668, 0.216405, 0.33909, 0.542252, 0.883128, 1.45128, 2.3982", \
            "0.0521329, 0.217647, 0.340285, 0.543264, 0.883572, 1.45128, 2.3982", \
            "0.0656549, 0.220608, 0.341915, 0.544659, 0.88483, 1.45222, 2.39844", \
            "0.0879944, 0.231449, 0.34884, 0.549269, 0.887654, 1.45404, 2.39968" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283563, 0.0919485, 0.135058, 0.206077, 0.324733, 0.522783, 0.85286", \
            "0.0569286, 0.125514, 0.168795, 0.240027, 0.358998, 0.557152, 0.887267", \
            "0.0742428, 0.159066, 0.202409, 0.273696, 0.39274, 0.590929, 0.921063", \
            "0.0969318, 0.21927, 0.269913, 0.341461, 0.460547, 0.658749, 0.98889", \
            "0.124308, 0.302322, 0.377518, 0.472545, 0.596639, 0.794866, 1.12496", \
            "0.15383, 0.408766, 0.520237, 0.662402, 0.842252, 1.06697, 1.39726", \
            "0.178572, 0.537348, 0.698877, 0.908754, 1.17819, 1.51545, 1.93398" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.022293, 0.11157, 0.17383, 0.276848, 0.44936, 0.736823, 1.21595", \
            "0.0364567, 0.111836, 0.173838, 0.276853, 0.449338, 0.736824, 1.21595", \
            "0.0522717, 0.120359, 0.176053, 0.276856, 0.449357, 0.736836, 1.21595", \
            "0.0777127, 0.15486, 0.199493, 0.286249, 0.44963, 0.736844, 1.21594", \
            "0.116906, 0.229744, 0.276229, 0.344462, 0.480314, 0.741477, 1.21595", \
            "0.177149, 0.346595, 0.414702, 0.501091, 0.615712, 0.825947, 1.24057", \
            "0.273323, 0.525462, 0.628118, 0.757029, 0.919638, 1.12684, 1.45171" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0566614, 0.192342, 0.285398, 0.439065, 0.696164, 1.12478, 1.83926", \
            "0.081415, 0.218662, 0.312186, 0.466287, 0.723819, 1.15272, 1.86732", \
            "0.0998732, 0.24439, 0.33814, 0.492479, 0.750238, 1.1793, 1.89402", \
            "0.12655, 0.296749, 0.390791, 0.545407, 0.803458, 1.23277, 1.94768", \
            "0.162379, 0.389416, 0.495843, 0.652276, 0.910643, 1.34024, 2.05539", \
            "0.214923, 0.525784, 0.665677, 0.855585, 1.12593, 1.55591, 2.27124", \
            "0.29444, 0.718333, 0.910335, 1.16572, 1.51045, 1.98673, 2.70449" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382275, 0.215442, 0.338588, 0.54221, 0.883111, 1.45128, 2.3982", \
            "0.0417706, 0.215444, 0.338598, 0.542208, 0.883123, 1.45128, 2.39819", \
            "0.0526401, 0.215626, 0.338607, 0.542216, 0.883129, 1.45128, 2.39819", \
            "0.0739485, 0.226907, 0.34177, 0.542227, 0.883133, 1.45128, 2.3982", \
            "0.112655, 0.274571, 0.373883, 0.55597, 0.884058, 1.45127, 2.3982", \
            "0.173849, 0.374535, 0.47803, 0.637641, 0.928142, 1.46018, 2.3982", \
            "0.268614, 0.538394, 0.666711, 0.847872, 1.11961, 1.5802, 2.43828" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0309109, 0.0954017, 0.138749, 0.209985, 0.328821, 0.527034, 0.857243", \
            "0.0616241, 0.129036, 0.172501, 0.243912, 0.363047, 0.561351, 0.891581", \
            "0.0816957, 0.162686, 0.206197, 0.277628, 0.396825, 0.595144, 0.925387", \
            "0.108622, 0.224458, 0.273956, 0.345523, 0.464723, 0.66302, 0.993254", \
            "0.142275, 0.310775, 0.384068, 0.47752, 0.600938, 0.799244, 1.12939", \
            "0.181297, 0.422346, 0.530896, 0.670497, 0.848272, 1.07149, 1.40182", \
            "0.221114, 0.559132, 0.716165, 0.922043, 1.18806, 1.52265, 1.93924" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262556, 0.115586, 0.177909, 0.280996, 0.453571, 0.741164, 1.22037", \
            "0.03813, 0.115711, 0.177918, 0.281008, 0.453604, 0.741165, 1.22036", \
            "0.0541367, 0.123436, 0.179805, 0.28102, 0.453603, 0.74116, 1.22036", \
            "0.0800734, 0.156456, 0.20208, 0.289773, 0.453781, 0.741141, 1.22037", \
            "0.120129, 0.231245, 0.277611, 0.346706, 0.483619, 0.745542, 1.22036", \
            "0.18098, 0.34846, 0.416314, 0.502534, 0.617492, 0.828951, 1.24452", \
            "0.275565, 0.526508, 0.629364, 0.758389, 0.921073, 1.12833, 1.4544" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.061529, 0.19713, 0.290178, 0.443776, 0.700809, 1.12953, 1.84401", \
            "0.0868186, 0.223612, 0.317116, 0.471216, 0.728771, 1.15767, 1.87226", \
            "0.105516, 0.246423, 0.340111, 0.494413, 0.75215, 1.1812, 1.8959", \
            "0.132398, 0.291442, 0.385324, 0.539863, 0.797867, 1.22715, 1.94204", \
            "0.166612, 0.370181, 0.474298, 0.631006, 0.889287, 1.31885, 2.03399", \
            "0.209683, 0.489392, 0.618814, 0.802079, 1.07304, 1.50282, 2.2181", \
            "0.275513, 0.662175, 0.835205, 1.06887, 1.39616, 1.86848, 2.58827" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382259, 0.215442, 0.338588, 0.542209, 0.883128, 1.45128, 2.3982", \
            "0.0396824, 0.215449, 0.338598, 0.542214, 0.883131, 1.45127, 2.3982", \
            "0.0467003, 0.215518, 0.338592, 0.542228, 0.883132, 1.45128, 2.3982", \
            "0.0618474, 0.223923, 0.341269, 0.542243, 0.883125, 1.45127, 2.3982", \
            "0.0955366, 0.260502, 0.366626, 0.554314, 0.88461, 1.45128, 2.3982", \
            "0.159964, 0.341952, 0.449246, 0.620588, 0.922733, 1.46153, 2.3982", \
            "0.261007, 0.490326, 0.609507, 0.790443, 1.07871, 1.56341, 2.4391" \
          );
        }
      }
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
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
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00969048;
      rise_capacitance : 0.00968997;
      fall_capacitance : 0.00969099;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0444313, 0.114401, 0.157473, 0.228558, 0.347417, 0.545459, 0.875498", \
            "0.0779735, 0.148281, 0.191456, 0.262588, 0.38153, 0.579617, 0.909673", \
            "0.102356, 0.175149, 0.218197, 0.289304, 0.408238, 0.606333, 0.936391", \
            "0.136946, 0.21463, 0.257628, 0.328518, 0.44725, 0.645234, 0.975247", \
            "0.184156, 0.270923, 0.313495, 0.384127, 0.502693, 0.700359, 1.03011", \
            "0.247489, 0.349851, 0.392543, 0.462613, 0.580606, 0.777935, 1.10742", \
            "0.332129, 0.458403, 0.504709, 0.575273, 0.693266, 0.890391, 1.21928" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0113941, 0.101433, 0.163511, 0.266426, 0.438807, 0.726169, 1.20521", \
            "0.01338, 0.101409, 0.163485, 0.266433, 0.438834, 0.726223, 1.20524", \
            "0.0177981, 0.101818, 0.163606, 0.266429, 0.438834, 0.726227, 1.20524", \
            "0.0253702, 0.103744, 0.16456, 0.26692, 0.438956, 0.726223, 1.20523", \
            "0.0366395, 0.108671, 0.167198, 0.268407, 0.43992, 0.726736, 1.20532", \
            "0.0530117, 0.120765, 0.174156, 0.27194, 0.442114, 0.728196, 1.20628", \
            "0.0791697, 0.148616, 0.194227, 0.284093, 0.449192, 0.73281, 1.20902" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0516947, 0.113325, 0.148005, 0.204937, 0.299975, 0.458184, 0.72178", \
            "0.0843742, 0.146412, 0.1812, 0.238176, 0.333246, 0.491494, 0.755107", \
            "0.109, 0.173833, 0.208535, 0.265484, 0.360546, 0.518783, 0.782394", \
            "0.142928, 0.213008, 0.248005, 0.304988, 0.399773, 0.55785, 0.821365", \
            "0.187227, 0.266015, 0.301139, 0.357959, 0.452874, 0.610874, 0.873978", \
            "0.242799, 0.335958, 0.372289, 0.42906, 0.523445, 0.681075, 0.9443", \
            "0.310177, 0.424846, 0.465644, 0.524619, 0.619745, 0.77754, 1.04023" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0127467, 0.0797756, 0.125475, 0.202035, 0.330538, 0.544851, 0.902086", \
            "0.0138558, 0.0799165, 0.125581, 0.202042, 0.330551, 0.544859, 0.902126", \
            "0.0182991, 0.0808443, 0.125848, 0.202047, 0.330533, 0.544868, 0.902131", \
            "0.0258272, 0.0844039, 0.128249, 0.203282, 0.330992, 0.544863, 0.902121", \
            "0.0367749, 0.0910898, 0.132603, 0.206221, 0.33296, 0.546174, 0.902581", \
            "0.0537452, 0.105069, 0.142372, 0.212016, 0.336427, 0.54874, 0.904538", \
            "0.0794604, 0.133248, 0.165349, 0.228487, 0.347129, 0.555482, 0.908874" \
          );
        }
      }
    }
  }
}

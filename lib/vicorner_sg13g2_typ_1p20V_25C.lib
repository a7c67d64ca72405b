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
  lu_table_template (vicorner_delay_15x12_sg13g2_nand3b_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
    index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (vicorner_delay_13x10_sg13g2_buf_8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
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
      rise_capacitance : 0.00279866;
      fall_capacitance : 0.00279876;
    }
    pin (B) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00365353;
      rise_capacitance : 0.0036929;
      fall_capacitance : 0.00361415;
    }
    pin (C) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00363982;
      rise_capacitance : 0.00368388;
      fall_capacitance : 0.00359575;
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
        cell_rise (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511666, 0.0556679, 0.0599344, 0.0681267, 0.083969, 0.0995686, 0.115081, 0.158112, 0.229092, 0.347838, 0.545816, 0.87584", \
            "0.0595708, 0.0640591, 0.0683289, 0.0765489, 0.092443, 0.108075, 0.123609, 0.166698, 0.237773, 0.356598, 0.554586, 0.884615", \
            "0.0679795, 0.072454, 0.076725, 0.084964, 0.100906, 0.116575, 0.132134, 0.175253, 0.246309, 0.365047, 0.563022, 0.893059", \
            "0.0831233, 0.0876131, 0.0918734, 0.100099, 0.116055, 0.131753, 0.147339, 0.19052, 0.261674, 0.380611, 0.578692, 0.908744", \
            "0.0954056, 0.100007, 0.104346, 0.112663, 0.128656, 0.144332, 0.159912, 0.203092, 0.274258, 0.393241, 0.591333, 0.921392", \
            "0.105986, 0.110695, 0.115084, 0.123424, 0.139491, 0.155254, 0.170813, 0.213962, 0.285105, 0.404083, 0.602172, 0.932228", \
            "0.123845, 0.128842, 0.133386, 0.141844, 0.1579, 0.17364, 0.18928, 0.232533, 0.303596, 0.422513, 0.620584, 0.950624", \
            "0.13873, 0.144053, 0.148803, 0.157453, 0.173553, 0.189252, 0.20485, 0.248116, 0.31927, 0.438115, 0.636127, 0.966142", \
            "0.163162, 0.169143, 0.174364, 0.183554, 0.199941, 0.215606, 0.231127, 0.274237, 0.345411, 0.464335, 0.662215, 0.992143", \
            "0.183153, 0.189736, 0.195431, 0.205262, 0.222149, 0.237881, 0.253361, 0.296323, 0.367372, 0.486322, 0.684202, 1.01403", \
            "0.215527, 0.223122, 0.229672, 0.240808, 0.259079, 0.275243, 0.290791, 0.333611, 0.40444, 0.52316, 0.721128, 1.05087", \
            "0.241891, 0.250308, 0.257582, 0.269922, 0.289754, 0.306647, 0.322462, 0.365352, 0.43611, 0.554697, 0.752434, 1.08237", \
            "0.26454, 0.27364, 0.281543, 0.294958, 0.316344, 0.334138, 0.350394, 0.393553, 0.464369, 0.582967, 0.780643, 1.1104", \
            "0.28462, 0.294322, 0.302771, 0.317153, 0.34002, 0.358788, 0.375607, 0.419244, 0.490198, 0.608933, 0.806612, 1.13625", \
            "0.319489, 0.330202, 0.339589, 0.355664, 0.381243, 0.40199, 0.420143, 0.465266, 0.536705, 0.655983, 0.854083, 1.18365" \
          );
        }
        rise_transition (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204407, 0.0257392, 0.0311305, 0.0420908, 0.0642373, 0.0865207, 0.108837, 0.171078, 0.274063, 0.446526, 0.733926, 1.21294", \
            "0.0204751, 0.0257613, 0.0311424, 0.0420996, 0.0642371, 0.0865224, 0.108836, 0.171085, 0.274062, 0.446521, 0.733929, 1.21292", \
            "0.0205638, 0.0258227, 0.0311766, 0.0421148, 0.0642427, 0.0865227, 0.108836, 0.171083, 0.274062, 0.446508, 0.733925, 1.21294", \
            "0.0216074, 0.0265573, 0.0317066, 0.0423801, 0.0643135, 0.0865429, 0.108844, 0.171083, 0.274065, 0.446519, 0.733911, 1.21295", \
            "0.02313, 0.0278636, 0.0328137, 0.0431674, 0.0647513, 0.0867877, 0.108964, 0.171091, 0.274057, 0.446519, 0.733913, 1.21295", \
            "0.0246519, 0.0291334, 0.0338961, 0.0440451, 0.0653105, 0.0871808, 0.109285, 0.171227, 0.274053, 0.44652, 0.733926, 1.21295", \
            "0.0277764, 0.0318501, 0.0362371, 0.0457545, 0.0664476, 0.0880736, 0.109973, 0.171698, 0.274327, 0.446523, 0.733911, 1.21295", \
            "0.0308132, 0.0346281, 0.0387257, 0.0476704, 0.0676094, 0.0888526, 0.110652, 0.172174, 0.274688, 0.446738, 0.733914, 1.21295", \
            "0.036455, 0.0400644, 0.043773, 0.0518387, 0.0703247, 0.0906873, 0.111952, 0.173024, 0.275359, 0.447252, 0.734199, 1.21294", \
            "0.0414808, 0.0450898, 0.0486678, 0.0561929, 0.0734407, 0.0928796, 0.11355, 0.173814, 0.275976, 0.447732, 0.734577, 1.21309", \
            "0.0501936, 0.0540865, 0.0577126, 0.0648046, 0.0803154, 0.0981348, 0.117569, 0.175936, 0.27708, 0.448656, 0.735269, 1.21364", \
            "0.0577672, 0.0619621, 0.0657876, 0.07295, 0.0875299, 0.104056, 0.122395, 0.178787, 0.278607, 0.449551, 0.735955, 1.21411", \
            "0.0645816, 0.0690567, 0.0731251, 0.0805437, 0.094767, 0.110356, 0.12769, 0.182217, 0.280599, 0.450786, 0.736775, 1.21461", \
            "0.070846, 0.0756068, 0.0799095, 0.0876422, 0.101833, 0.11675, 0.133364, 0.186064, 0.282971, 0.45231, 0.737706, 1.2152", \
            "0.082316, 0.08743, 0.092227, 0.10064, 0.115407, 0.129732, 0.145155, 0.194749, 0.288705, 0.456223, 0.740434, 1.21675" \
          );
        }
        cell_fall (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0745206, 0.0837434, 0.0926927, 0.110138, 0.144242, 0.177948, 0.211498, 0.304626, 0.458308, 0.715383, 1.14406, 1.85855", \
            "0.0822866, 0.0914588, 0.100391, 0.117858, 0.152051, 0.185829, 0.219432, 0.312675, 0.466517, 0.723861, 1.15262, 1.86712", \
            "0.0900398, 0.099173, 0.108096, 0.125583, 0.15985, 0.193697, 0.227353, 0.320689, 0.474591, 0.731922, 1.16066, 1.87518", \
            "0.104047, 0.113103, 0.121982, 0.139446, 0.173762, 0.207679, 0.241398, 0.334865, 0.48889, 0.746361, 1.1752, 1.88976", \
            "0.115522, 0.124588, 0.133418, 0.150804, 0.185073, 0.218998, 0.252739, 0.346266, 0.500367, 0.757931, 1.18683, 1.90141", \
            "0.125066, 0.134149, 0.143044, 0.160511, 0.194699, 0.228596, 0.262333, 0.355881, 0.510018, 0.76762, 1.19654, 1.91114", \
            "0.141086, 0.150149, 0.158983, 0.176371, 0.21072, 0.244617, 0.278303, 0.371817, 0.525969, 0.783607, 1.21256, 1.92719", \
            "0.154308, 0.163408, 0.172217, 0.189506, 0.223689, 0.257666, 0.291487, 0.384915, 0.539039, 0.796678, 1.22564, 1.94028", \
            "0.175731, 0.185028, 0.193874, 0.211057, 0.244953, 0.278742, 0.312472, 0.406199, 0.560231, 0.817813, 1.24677, 1.96141", \
            "0.192914, 0.202517, 0.211496, 0.228696, 0.262382, 0.29599, 0.3296, 0.423136, 0.577446, 0.834922, 1.26383, 1.97846", \
            "0.21981, 0.230152, 0.239582, 0.257124, 0.290677, 0.324014, 0.357407, 0.450579, 0.604699, 0.862458, 1.29122, 2.00577", \
            "0.240663, 0.251754, 0.261731, 0.279879, 0.313641, 0.346848, 0.380105, 0.473001, 0.626853, 0.884509, 1.31338, 2.02786", \
            "0.257731, 0.269511, 0.280041, 0.298928, 0.333163, 0.366363, 0.399553, 0.492312, 0.645967, 0.903406, 1.3325, 2.04681", \
            "0.272171, 0.284568, 0.295635, 0.315308, 0.350212, 0.383515, 0.416687, 0.509407, 0.662994, 0.920248, 1.34918, 2.06364", \
            "0.29565, 0.309118, 0.321138, 0.342378, 0.378992, 0.412798, 0.446063, 0.538876, 0.692652, 0.949804, 1.37842, 2.09307" \
          );
        }
        fall_transition (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0384419, 0.049502, 0.0605837, 0.0827222, 0.126986, 0.17122, 0.215441, 0.338587, 0.542206, 0.883122, 1.45128, 2.3982", \
            "0.0384616, 0.0495236, 0.0605893, 0.0827262, 0.126983, 0.171222, 0.215438, 0.338582, 0.542202, 0.883123, 1.45129, 2.3982", \
            "0.0385053, 0.0495402, 0.0605978, 0.0827249, 0.126985, 0.171222, 0.21544, 0.338587, 0.542208, 0.883119, 1.45129, 2.3982", \
            "0.0387555, 0.0496911, 0.0606838, 0.0827584, 0.126989, 0.171222, 0.215441, 0.338587, 0.542202, 0.883116, 1.45128, 2.3982", \
            "0.0397438, 0.0503922, 0.0612035, 0.083017, 0.127023, 0.171224, 0.215441, 0.338587, 0.542204, 0.883125, 1.45128, 2.3982", \
            "0.0405554, 0.0512061, 0.0618651, 0.0835037, 0.127315, 0.1713, 0.215451, 0.338588, 0.542204, 0.883126, 1.45128, 2.3982", \
            "0.0421522, 0.0524054, 0.0629133, 0.0844822, 0.12799, 0.171877, 0.21588, 0.338625, 0.542203, 0.883117, 1.45128, 2.3982", \
            "0.0439201, 0.0538002, 0.0640051, 0.085127, 0.12863, 0.172392, 0.216334, 0.339021, 0.542216, 0.883126, 1.45128, 2.3982", \
            "0.0476398, 0.0568819, 0.0665283, 0.0868065, 0.129441, 0.173113, 0.217129, 0.339677, 0.54277, 0.883147, 1.45128, 2.3982", \
            "0.0513824, 0.060183, 0.0693516, 0.0888181, 0.130496, 0.173748, 0.217547, 0.340241, 0.543237, 0.88356, 1.45128, 2.3982", \
            "0.0585666, 0.0669002, 0.0754379, 0.0935486, 0.133284, 0.175492, 0.218741, 0.34094, 0.544057, 0.884233, 1.45174, 2.3982", \
            "0.0652148, 0.0734525, 0.0816523, 0.0988243, 0.136807, 0.177894, 0.22048, 0.341867, 0.544649, 0.88483, 1.4522, 2.39844", \
            "0.0713841, 0.0796806, 0.0877376, 0.104307, 0.140811, 0.180826, 0.222707, 0.343151, 0.545389, 0.885411, 1.45264, 2.3988", \
            "0.0771425, 0.0855896, 0.0936696, 0.109867, 0.145125, 0.184121, 0.22531, 0.344797, 0.546424, 0.885952, 1.45305, 2.39911", \
            "0.0877429, 0.0966111, 0.104884, 0.120848, 0.154355, 0.191523, 0.231347, 0.34885, 0.549269, 0.887654, 1.45404, 2.39968" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0283418, 0.032612, 0.0367669, 0.0448799, 0.0606554, 0.0763939, 0.0919558, 0.135058, 0.205855, 0.324655, 0.52244, 0.852864", \
            "0.036509, 0.040756, 0.0449232, 0.0530804, 0.0689878, 0.0847024, 0.100317, 0.143499, 0.21447, 0.332555, 0.53121, 0.861583", \
            "0.0445777, 0.0491132, 0.0532351, 0.0613805, 0.0773386, 0.0929845, 0.108695, 0.151928, 0.223054, 0.341311, 0.539846, 0.870183", \
            "0.0569314, 0.0631218, 0.0685784, 0.0780255, 0.0941208, 0.109866, 0.125417, 0.168809, 0.24003, 0.358608, 0.55698, 0.887269", \
            "0.0664215, 0.0739403, 0.0805902, 0.0921062, 0.110772, 0.126621, 0.14225, 0.185595, 0.256863, 0.375637, 0.572595, 0.903689", \
            "0.0742639, 0.0829465, 0.0906454, 0.104003, 0.125653, 0.143338, 0.159069, 0.202391, 0.273703, 0.392677, 0.589869, 0.920674", \
            "0.0869294, 0.097607, 0.107114, 0.123683, 0.150625, 0.172625, 0.191566, 0.23619, 0.307566, 0.426613, 0.624264, 0.954717", \
            "0.0969907, 0.109343, 0.120387, 0.139708, 0.171265, 0.197083, 0.219303, 0.269935, 0.341427, 0.460546, 0.658446, 0.986876", \
            "0.112569, 0.127709, 0.141309, 0.165236, 0.204645, 0.237083, 0.265059, 0.328755, 0.409338, 0.528587, 0.726736, 1.05596", \
            "0.124413, 0.141859, 0.157581, 0.185342, 0.231332, 0.26941, 0.30236, 0.377533, 0.472551, 0.596601, 0.794859, 1.12473", \
            "0.141706, 0.16294, 0.182139, 0.216194, 0.273031, 0.320472, 0.36178, 0.456628, 0.576887, 0.728907, 0.93098, 1.26103", \
            "0.153894, 0.178248, 0.200313, 0.239557, 0.305342, 0.360533, 0.408791, 0.520257, 0.662406, 0.842252, 1.06665, 1.39726", \
            "0.162894, 0.189945, 0.214496, 0.258224, 0.33175, 0.39365, 0.447941, 0.5739, 0.735479, 0.940504, 1.19621, 1.53346", \
            "0.16967, 0.199126, 0.225883, 0.273607, 0.354032, 0.421908, 0.481578, 0.620484, 0.799584, 1.02771, 1.31232, 1.66943", \
            "0.17861, 0.212251, 0.242862, 0.297558, 0.390016, 0.468312, 0.537351, 0.698878, 0.908754, 1.17819, 1.51545, 1.93379" \
          );
        }
        rise_transition (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223379, 0.0279136, 0.0334806, 0.04463, 0.0669262, 0.0892395, 0.111572, 0.173826, 0.276846, 0.449344, 0.736827, 1.21595", \
            "0.0234084, 0.0283769, 0.0336076, 0.044558, 0.0669007, 0.0892267, 0.111569, 0.173832, 0.276847, 0.44936, 0.736839, 1.21595", \
            "0.0269954, 0.0312335, 0.0358337, 0.045632, 0.0668708, 0.0892044, 0.11156, 0.17383, 0.276849, 0.449361, 0.736844, 1.21595", \
            "0.0364504, 0.0403874, 0.0439513, 0.0519702, 0.070318, 0.0904942, 0.111804, 0.173819, 0.276847, 0.449346, 0.736823, 1.21595", \
            "0.0447338, 0.0494507, 0.0536782, 0.0610613, 0.0770611, 0.0952495, 0.114879, 0.173931, 0.276846, 0.449349, 0.736838, 1.21595", \
            "0.0522271, 0.0576631, 0.062487, 0.070933, 0.085715, 0.102196, 0.120302, 0.175973, 0.276839, 0.44936, 0.736839, 1.21595", \
            "0.0656031, 0.0723916, 0.0783448, 0.0886472, 0.105576, 0.120091, 0.135682, 0.18536, 0.278881, 0.449352, 0.73684, 1.21595", \
            "0.0774416, 0.0854423, 0.0924436, 0.104502, 0.124038, 0.140261, 0.154669, 0.199323, 0.286209, 0.449599, 0.736843, 1.21595", \
            "0.0982336, 0.108381, 0.117259, 0.132492, 0.15693, 0.176852, 0.194163, 0.235432, 0.311034, 0.459675, 0.736801, 1.21595", \
            "0.116508, 0.12853, 0.139049, 0.157096, 0.185995, 0.209398, 0.229535, 0.276062, 0.344379, 0.480322, 0.741478, 1.21595", \
            "0.148581, 0.163787, 0.17712, 0.200028, 0.236749, 0.266432, 0.291818, 0.349548, 0.423958, 0.54052, 0.773817, 1.21871", \
            "0.177005, 0.194931, 0.210668, 0.237736, 0.281219, 0.316403, 0.346511, 0.414612, 0.50104, 0.615712, 0.826149, 1.24058", \
            "0.203116, 0.223442, 0.241305, 0.27207, 0.321564, 0.361703, 0.396066, 0.473766, 0.571624, 0.697697, 0.890886, 1.27841", \
            "0.227601, 0.250113, 0.269905, 0.304011, 0.358973, 0.403599, 0.441862, 0.528459, 0.637221, 0.775811, 0.964504, 1.32797", \
            "0.273218, 0.299581, 0.322788, 0.362838, 0.427554, 0.480216, 0.52546, 0.628101, 0.757029, 0.919638, 1.12684, 1.45188" \
          );
        }
        cell_fall (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0566536, 0.0655662, 0.0742901, 0.0914459, 0.125275, 0.158859, 0.192346, 0.285408, 0.439069, 0.696178, 1.12478, 1.83926", \
            "0.062971, 0.0719297, 0.0807195, 0.0980127, 0.132051, 0.165771, 0.19935, 0.29258, 0.446416, 0.703705, 1.13249, 1.847", \
            "0.0691712, 0.0781246, 0.0869218, 0.104258, 0.138401, 0.172208, 0.205853, 0.2992, 0.453137, 0.710554, 1.13937, 1.85391", \
            "0.0814152, 0.0905419, 0.0993789, 0.116766, 0.151015, 0.184928, 0.218664, 0.312192, 0.466291, 0.723831, 1.15272, 1.86732", \
            "0.0912174, 0.101816, 0.111635, 0.129369, 0.163707, 0.197686, 0.231481, 0.325138, 0.47937, 0.737025, 1.16601, 1.88067", \
            "0.0998783, 0.111513, 0.122186, 0.141718, 0.176518, 0.210552, 0.244391, 0.338145, 0.492486, 0.750243, 1.1793, 1.89402", \
            "0.114529, 0.1283, 0.140732, 0.163031, 0.201911, 0.236579, 0.270498, 0.364399, 0.518903, 0.776826, 1.20602, 1.92084", \
            "0.126567, 0.142364, 0.156519, 0.181611, 0.224452, 0.26212, 0.29675, 0.390789, 0.545412, 0.803459, 1.23277, 1.94768", \
            "0.146142, 0.165452, 0.182679, 0.212964, 0.263625, 0.306964, 0.346164, 0.443912, 0.598748, 0.856972, 1.28645, 2.0015", \
            "0.162445, 0.184619, 0.204407, 0.239164, 0.296975, 0.345832, 0.389431, 0.495844, 0.652275, 0.910642, 1.34024, 2.05539", \
            "0.190437, 0.217051, 0.240874, 0.282833, 0.352697, 0.41143, 0.463302, 0.586988, 0.758644, 1.01819, 1.44795, 2.16322", \
            "0.214963, 0.24511, 0.272138, 0.319849, 0.399543, 0.466634, 0.525798, 0.665683, 0.855588, 1.12593, 1.55591, 2.27124", \
            "0.237126, 0.270331, 0.30012, 0.352759, 0.440864, 0.515184, 0.580759, 0.735447, 0.943038, 1.23194, 1.66401, 2.37941", \
            "0.257519, 0.293453, 0.32571, 0.382745, 0.478324, 0.559062, 0.63037, 0.798546, 1.02298, 1.33087, 1.77218, 2.4877", \
            "0.294449, 0.33515, 0.371722, 0.43646, 0.545101, 0.637034, 0.718344, 0.910341, 1.16572, 1.51045, 1.98673, 2.70449" \
          );
        }
        fall_transition (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382433, 0.0494002, 0.060523, 0.0827013, 0.126979, 0.171221, 0.21544, 0.338586, 0.5422, 0.883115, 1.45128, 2.3982", \
            "0.0382331, 0.0494018, 0.0605178, 0.0827013, 0.126979, 0.171221, 0.215438, 0.338587, 0.542205, 0.883127, 1.45128, 2.3982", \
            "0.0383207, 0.049434, 0.0605287, 0.0827025, 0.126979, 0.171222, 0.215439, 0.338584, 0.542208, 0.883123, 1.45128, 2.3982", \
            "0.0417762, 0.0518609, 0.0621429, 0.0831624, 0.127002, 0.171223, 0.215441, 0.338588, 0.542207, 0.883125, 1.45128, 2.39819", \
            "0.0473877, 0.0566301, 0.0662757, 0.0862379, 0.127922, 0.171271, 0.215445, 0.338587, 0.542206, 0.883114, 1.45128, 2.39819", \
            "0.0525929, 0.0627061, 0.0718257, 0.0906451, 0.130679, 0.172561, 0.215595, 0.338588, 0.542203, 0.883126, 1.45128, 2.39819", \
            "0.063207, 0.0738279, 0.0838235, 0.102698, 0.13929, 0.17863, 0.219622, 0.338758, 0.542207, 0.883126, 1.45128, 2.3982", \
            "0.0737546, 0.0849872, 0.0954233, 0.114955, 0.151023, 0.187845, 0.226789, 0.341709, 0.542206, 0.883119, 1.45128, 2.3982", \
            "0.093843, 0.106317, 0.117804, 0.138878, 0.177042, 0.212771, 0.247852, 0.354431, 0.545672, 0.883128, 1.45128, 2.3982", \
            "0.11236, 0.126032, 0.138574, 0.161396, 0.201874, 0.238934, 0.274403, 0.373798, 0.555934, 0.884067, 1.45127, 2.3982", \
            "0.145092, 0.161094, 0.175706, 0.202057, 0.247792, 0.288383, 0.326179, 0.42475, 0.590497, 0.899198, 1.45152, 2.39819", \
            "0.173655, 0.191823, 0.208391, 0.238111, 0.289147, 0.333688, 0.374483, 0.477965, 0.637608, 0.928142, 1.46017, 2.3982", \
            "0.199608, 0.219694, 0.238018, 0.270857, 0.326914, 0.375411, 0.419351, 0.528744, 0.691815, 0.967012, 1.47924, 2.39869", \
            "0.223773, 0.245596, 0.265512, 0.301186, 0.361961, 0.414232, 0.461308, 0.576993, 0.745505, 1.01316, 1.50656, 2.40529", \
            "0.268531, 0.293389, 0.316106, 0.356831, 0.42608, 0.485334, 0.538344, 0.666689, 0.847872, 1.11961, 1.5802, 2.43828" \
          );
        }
      }
      timing () {
        related_pin : "C";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0308953, 0.0352826, 0.0395354, 0.0478068, 0.0637989, 0.0797189, 0.0954077, 0.138749, 0.209758, 0.328749, 0.526687, 0.857246", \
            "0.0390564, 0.0434507, 0.0477263, 0.0560439, 0.0721585, 0.0880238, 0.103755, 0.147156, 0.218328, 0.336576, 0.535417, 0.865931", \
            "0.0476103, 0.0518439, 0.0560665, 0.0643778, 0.0805525, 0.096327, 0.112158, 0.155595, 0.226917, 0.345325, 0.544037, 0.874513", \
            "0.061625, 0.0673127, 0.0723956, 0.0812957, 0.0973962, 0.113285, 0.128929, 0.172517, 0.243914, 0.362641, 0.561177, 0.891583", \
            "0.0725676, 0.0794529, 0.0856125, 0.0964239, 0.114225, 0.13009, 0.145819, 0.189347, 0.260775, 0.379696, 0.576784, 0.908005", \
            "0.0817227, 0.0896515, 0.096764, 0.109275, 0.129887, 0.146939, 0.162682, 0.206183, 0.277655, 0.39676, 0.594071, 0.924996", \
            "0.0966709, 0.106414, 0.115196, 0.130675, 0.156255, 0.177425, 0.195802, 0.240046, 0.311575, 0.430739, 0.628502, 0.95906", \
            "0.108713, 0.119995, 0.130191, 0.148234, 0.178162, 0.202966, 0.224488, 0.273966, 0.345488, 0.464715, 0.662719, 0.991241", \
            "0.127677, 0.141512, 0.154072, 0.17643, 0.213791, 0.244915, 0.271971, 0.334101, 0.413473, 0.532824, 0.731071, 1.06036", \
            "0.142428, 0.158364, 0.172889, 0.198832, 0.242441, 0.278969, 0.310817, 0.384087, 0.477528, 0.600904, 0.799237, 1.12917", \
            "0.164734, 0.184107, 0.201825, 0.233638, 0.287529, 0.333046, 0.372962, 0.465346, 0.583497, 0.733842, 0.935446, 1.26552", \
            "0.181337, 0.203524, 0.22386, 0.260474, 0.322809, 0.375743, 0.422372, 0.530914, 0.670507, 0.848272, 1.0712, 1.40182", \
            "0.1944, 0.219, 0.241598, 0.282344, 0.351949, 0.411283, 0.463714, 0.586345, 0.744968, 0.947557, 1.20141, 1.53807", \
            "0.205003, 0.231759, 0.256351, 0.300771, 0.376821, 0.441828, 0.499418, 0.63461, 0.810383, 1.03573, 1.3182, 1.67411", \
            "0.22115, 0.251646, 0.279723, 0.330515, 0.417746, 0.4926, 0.55914, 0.716174, 0.922043, 1.18806, 1.52265, 1.93907" \
          );
        }
        rise_transition (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0262919, 0.0318916, 0.0374536, 0.0485913, 0.0708925, 0.0932318, 0.115587, 0.177907, 0.280994, 0.453591, 0.741163, 1.22037", \
            "0.0266361, 0.031887, 0.0372863, 0.0484969, 0.070871, 0.0932264, 0.115584, 0.177903, 0.280996, 0.453585, 0.741153, 1.22037", \
            "0.0293527, 0.0340141, 0.0388744, 0.0491119, 0.0708033, 0.093215, 0.115578, 0.1779, 0.280996, 0.453573, 0.741144, 1.22037", \
            "0.0381266, 0.0418805, 0.0458535, 0.0544968, 0.0735518, 0.0941371, 0.115706, 0.177905, 0.280995, 0.453579, 0.741165, 1.22036", \
            "0.0464684, 0.0510805, 0.0552501, 0.0627674, 0.0796384, 0.0983764, 0.118354, 0.177963, 0.280993, 0.453589, 0.741154, 1.22037", \
            "0.0540734, 0.0593653, 0.0640947, 0.0724358, 0.0877031, 0.104825, 0.123364, 0.179723, 0.28099, 0.453578, 0.741156, 1.22036", \
            "0.0677398, 0.0743031, 0.0801082, 0.0902245, 0.107027, 0.121841, 0.137971, 0.188551, 0.282771, 0.453587, 0.74115, 1.22037", \
            "0.0798841, 0.0876003, 0.0944188, 0.10622, 0.125535, 0.141683, 0.156281, 0.201997, 0.289745, 0.453788, 0.741143, 1.22037", \
            "0.101191, 0.110992, 0.119629, 0.13452, 0.158608, 0.178381, 0.195613, 0.237192, 0.313902, 0.463423, 0.741141, 1.22036", \
            "0.119847, 0.131481, 0.14172, 0.159394, 0.187869, 0.211055, 0.231082, 0.277497, 0.346614, 0.483646, 0.745542, 1.22036", \
            "0.152301, 0.167081, 0.180117, 0.20263, 0.238899, 0.268322, 0.293552, 0.351055, 0.425391, 0.543016, 0.777349, 1.22298", \
            "0.180769, 0.19823, 0.213657, 0.240347, 0.283431, 0.318402, 0.348361, 0.416225, 0.502523, 0.617492, 0.829136, 1.24452", \
            "0.206698, 0.226527, 0.244076, 0.274469, 0.323651, 0.363623, 0.397892, 0.47541, 0.573123, 0.699153, 0.893434, 1.28202", \
            "0.230849, 0.252832, 0.272293, 0.306049, 0.36076, 0.405311, 0.443539, 0.53005, 0.638729, 0.77731, 0.966593, 1.33126", \
            "0.275489, 0.301276, 0.324141, 0.363856, 0.42841, 0.481144, 0.526489, 0.629351, 0.758389, 0.921073, 1.12833, 1.45455" \
          );
        }
        cell_fall (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0615207, 0.0704177, 0.079128, 0.0962694, 0.130081, 0.163656, 0.197138, 0.290179, 0.443825, 0.700822, 1.12953, 1.84401", \
            "0.0683829, 0.0773325, 0.0861115, 0.103393, 0.137416, 0.171129, 0.204702, 0.297929, 0.451771, 0.709084, 1.1378, 1.85231", \
            "0.0748127, 0.0837444, 0.0925288, 0.109848, 0.14397, 0.177767, 0.211406, 0.304751, 0.458698, 0.716156, 1.14499, 1.85953", \
            "0.0868188, 0.0957374, 0.104507, 0.121823, 0.15601, 0.189891, 0.223608, 0.317112, 0.471206, 0.728771, 1.15767, 1.87226", \
            "0.0968853, 0.106646, 0.115849, 0.133227, 0.167435, 0.201354, 0.235115, 0.328726, 0.482933, 0.740591, 1.16957, 1.88422", \
            "0.105513, 0.115907, 0.125742, 0.144293, 0.178684, 0.21263, 0.246418, 0.340105, 0.494406, 0.752148, 1.1812, 1.8959", \
            "0.12024, 0.132004, 0.142986, 0.163415, 0.200692, 0.235106, 0.268941, 0.362734, 0.517176, 0.775067, 1.20424, 1.91904", \
            "0.132413, 0.145622, 0.157803, 0.180162, 0.220238, 0.2569, 0.291432, 0.385319, 0.53986, 0.797866, 1.22715, 1.94204", \
            "0.151695, 0.167828, 0.182454, 0.208747, 0.254504, 0.295303, 0.33326, 0.430663, 0.585364, 0.843532, 1.27299, 1.98802", \
            "0.16666, 0.185574, 0.202557, 0.232697, 0.284076, 0.328976, 0.370184, 0.474297, 0.631005, 0.889288, 1.31885, 2.03399", \
            "0.190068, 0.213751, 0.234879, 0.271989, 0.333941, 0.386737, 0.434243, 0.551275, 0.720831, 0.981012, 1.4107, 2.12595", \
            "0.209722, 0.237144, 0.261617, 0.304564, 0.375861, 0.43595, 0.489403, 0.618818, 0.802079, 1.07304, 1.50282, 2.2181", \
            "0.227746, 0.258206, 0.285433, 0.333282, 0.412722, 0.479431, 0.538421, 0.679627, 0.876143, 1.1617, 1.59517, 2.31043", \
            "0.244633, 0.277734, 0.307351, 0.359462, 0.446096, 0.518806, 0.582924, 0.735313, 0.944637, 1.24444, 1.68766, 2.40292", \
            "0.275523, 0.313234, 0.347006, 0.406509, 0.505625, 0.588874, 0.662183, 0.835209, 1.06887, 1.39616, 1.86848, 2.58827" \
          );
        }
        fall_transition (vicorner_delay_15x12_sg13g2_nand3b_1) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.1353, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.5741, 1.8852, 2.5074");
          index_2 ("0.001, 0.0024, 0.0038, 0.0066, 0.0122, 0.0178, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0382514, 0.0494047, 0.0605139, 0.0826985, 0.126983, 0.17122, 0.215439, 0.338584, 0.542203, 0.883125, 1.45128, 2.3982", \
            "0.0382503, 0.0494096, 0.0605144, 0.0826951, 0.126982, 0.17122, 0.215441, 0.338586, 0.542205, 0.883112, 1.45127, 2.3982", \
            "0.0382581, 0.0494087, 0.060515, 0.0826965, 0.126982, 0.17122, 0.21544, 0.338587, 0.542209, 0.883126, 1.45127, 2.3982", \
            "0.0396841, 0.0503237, 0.0610208, 0.0827766, 0.126986, 0.171222, 0.215438, 0.338582, 0.542208, 0.883119, 1.45127, 2.3982", \
            "0.0430431, 0.0531795, 0.0635318, 0.0845161, 0.127349, 0.171235, 0.215443, 0.338588, 0.542205, 0.883124, 1.45128, 2.3982", \
            "0.0466322, 0.0571824, 0.0670767, 0.0873828, 0.129187, 0.171983, 0.215509, 0.338585, 0.542206, 0.883118, 1.45128, 2.3982", \
            "0.0538674, 0.0648409, 0.0753974, 0.0956808, 0.135208, 0.176347, 0.218442, 0.338757, 0.542209, 0.883116, 1.45128, 2.3982", \
            "0.0616465, 0.0729663, 0.0838054, 0.104539, 0.143748, 0.183111, 0.223814, 0.341204, 0.542206, 0.88313, 1.45127, 2.3982", \
            "0.0781314, 0.090107, 0.101433, 0.122879, 0.163229, 0.201927, 0.239865, 0.351317, 0.545608, 0.883119, 1.45128, 2.39819", \
            "0.0951157, 0.107669, 0.11946, 0.141593, 0.182821, 0.222081, 0.260331, 0.366552, 0.55428, 0.884594, 1.45128, 2.3982", \
            "0.128596, 0.142229, 0.154959, 0.178587, 0.221794, 0.262306, 0.301429, 0.406911, 0.582348, 0.898454, 1.45221, 2.3982", \
            "0.159745, 0.174572, 0.188371, 0.213791, 0.259472, 0.301576, 0.341826, 0.449173, 0.620559, 0.922733, 1.46151, 2.3982", \
            "0.188004, 0.204178, 0.219199, 0.24668, 0.295315, 0.3394, 0.38103, 0.490704, 0.663858, 0.954659, 1.47874, 2.40008", \
            "0.213868, 0.231396, 0.247687, 0.277345, 0.329256, 0.37559, 0.418857, 0.531345, 0.706699, 0.992466, 1.50217, 2.40806", \
            "0.260896, 0.280868, 0.299478, 0.333362, 0.392001, 0.443295, 0.490299, 0.609486, 0.790443, 1.07871, 1.56341, 2.4391" \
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
      capacitance : 0.00969071;
      rise_capacitance : 0.00969041;
      fall_capacitance : 0.009691;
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
        cell_rise (vicorner_delay_13x10_sg13g2_buf_8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.044427, 0.0562452, 0.0653718, 0.0820612, 0.114401, 0.157473, 0.228558, 0.347417, 0.545459, 0.875498", \
            "0.0530271, 0.0647729, 0.0739093, 0.090771, 0.123272, 0.166393, 0.2375, 0.356377, 0.554425, 0.884456", \
            "0.0617509, 0.0734117, 0.0825255, 0.0993561, 0.13182, 0.175012, 0.246127, 0.36502, 0.563077, 0.893115", \
            "0.0779747, 0.0899324, 0.0989995, 0.115769, 0.148281, 0.191456, 0.262588, 0.38153, 0.579617, 0.909673", \
            "0.102362, 0.116151, 0.125721, 0.14269, 0.175149, 0.218197, 0.289304, 0.408238, 0.606333, 0.936391", \
            "0.121252, 0.136652, 0.146824, 0.164085, 0.196501, 0.239534, 0.310498, 0.429348, 0.627399, 0.95744", \
            "0.136986, 0.153766, 0.164598, 0.182232, 0.21463, 0.257628, 0.328518, 0.44725, 0.645234, 0.975247", \
            "0.162901, 0.181889, 0.194003, 0.212655, 0.245157, 0.287943, 0.358788, 0.477379, 0.675183, 1.00508", \
            "0.184222, 0.204892, 0.218206, 0.238007, 0.270923, 0.313495, 0.384127, 0.502693, 0.700359, 1.03011", \
            "0.219008, 0.24212, 0.257437, 0.279624, 0.31389, 0.356354, 0.426626, 0.544882, 0.742464, 1.07197", \
            "0.247552, 0.272379, 0.289298, 0.313781, 0.349851, 0.392543, 0.462613, 0.580606, 0.777935, 1.10741", \
            "0.294028, 0.321289, 0.3407, 0.369074, 0.409343, 0.453416, 0.523464, 0.641276, 0.838286, 1.16741", \
            "0.332129, 0.361037, 0.382339, 0.413948, 0.458403, 0.504709, 0.575273, 0.693266, 0.890391, 1.21928" \
          );
        }
        rise_transition (vicorner_delay_13x10_sg13g2_buf_8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0114777, 0.021863, 0.0327874, 0.055334, 0.101433, 0.163511, 0.266426, 0.438807, 0.726169, 1.20521", \
            "0.01149, 0.0218908, 0.0328057, 0.0553576, 0.10137, 0.16352, 0.266394, 0.438811, 0.726208, 1.20523", \
            "0.0115826, 0.021981, 0.032808, 0.0553664, 0.101285, 0.163468, 0.266415, 0.438833, 0.726221, 1.20523", \
            "0.0133683, 0.0227491, 0.0332084, 0.0554883, 0.101409, 0.163485, 0.266433, 0.438834, 0.726223, 1.20524", \
            "0.0176884, 0.0264653, 0.0358419, 0.0569753, 0.101818, 0.163606, 0.266429, 0.438834, 0.726227, 1.20524", \
            "0.0214284, 0.0301575, 0.0389186, 0.0589232, 0.102669, 0.164001, 0.266568, 0.43883, 0.726225, 1.20524", \
            "0.0247604, 0.0336665, 0.0419699, 0.060874, 0.103744, 0.16456, 0.26692, 0.438956, 0.726223, 1.20523", \
            "0.0306159, 0.0400914, 0.0480004, 0.0654279, 0.10596, 0.165798, 0.267632, 0.439423, 0.726401, 1.20524", \
            "0.0357725, 0.045734, 0.0536076, 0.0699666, 0.108671, 0.167198, 0.268407, 0.43992, 0.726736, 1.20532", \
            "0.0447577, 0.0554815, 0.0638571, 0.0790615, 0.114428, 0.170321, 0.270015, 0.441027, 0.72743, 1.2058", \
            "0.0526819, 0.0638874, 0.0728527, 0.0880882, 0.120765, 0.174156, 0.27194, 0.442114, 0.728196, 1.20628", \
            "0.0666166, 0.0784642, 0.0885308, 0.10444, 0.134516, 0.183555, 0.277303, 0.445093, 0.730095, 1.20741", \
            "0.0789914, 0.0910767, 0.101991, 0.119297, 0.148616, 0.194227, 0.284093, 0.449192, 0.73281, 1.20902" \
          );
        }
        cell_fall (vicorner_delay_13x10_sg13g2_buf_8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0516806, 0.0637394, 0.0723158, 0.0867923, 0.113325, 0.148005, 0.204937, 0.299975, 0.458184, 0.72178", \
            "0.0598552, 0.0718523, 0.0804418, 0.0950852, 0.121798, 0.156507, 0.213427, 0.308477, 0.466694, 0.730295", \
            "0.0681867, 0.0801214, 0.0887131, 0.103444, 0.13021, 0.164957, 0.2219, 0.316948, 0.475179, 0.738782", \
            "0.0843751, 0.096283, 0.104882, 0.119636, 0.146412, 0.1812, 0.238176, 0.333246, 0.491494, 0.755107", \
            "0.109, 0.122458, 0.131607, 0.14684, 0.173833, 0.208535, 0.265484, 0.360546, 0.518783, 0.782394", \
            "0.127686, 0.142449, 0.152179, 0.167897, 0.195295, 0.230199, 0.286991, 0.381936, 0.540121, 0.803698", \
            "0.142973, 0.158856, 0.169152, 0.185365, 0.213008, 0.248005, 0.304988, 0.399773, 0.55785, 0.821365", \
            "0.167546, 0.185271, 0.196645, 0.213887, 0.242145, 0.277164, 0.334111, 0.429154, 0.58695, 0.850283", \
            "0.187226, 0.206408, 0.21877, 0.237056, 0.266015, 0.301139, 0.357959, 0.452874, 0.610874, 0.873978", \
            "0.218333, 0.239673, 0.253718, 0.274076, 0.304673, 0.340255, 0.396924, 0.491522, 0.649432, 0.912648", \
            "0.242854, 0.265793, 0.281244, 0.303536, 0.335958, 0.372289, 0.42906, 0.523446, 0.681075, 0.944295", \
            "0.280858, 0.306145, 0.323833, 0.349452, 0.385687, 0.424048, 0.481648, 0.576149, 0.73354, 0.996326", \
            "0.310199, 0.33711, 0.356525, 0.384987, 0.424846, 0.465644, 0.524619, 0.619745, 0.77754, 1.04023" \
          );
        }
        fall_transition (vicorner_delay_13x10_sg13g2_buf_8) {
          index_1 ("0.0186, 0.0381, 0.0576, 0.0966, 0.174, 0.2517, 0.3294, 0.4851, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.024275, 0.04755, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0128059, 0.0215564, 0.029825, 0.0463189, 0.0797756, 0.125475, 0.202035, 0.330538, 0.544851, 0.902086", \
            "0.0128084, 0.0215663, 0.0298179, 0.0462754, 0.0797129, 0.125543, 0.202061, 0.330535, 0.544822, 0.902069", \
            "0.012826, 0.0216419, 0.0298371, 0.0462497, 0.0797818, 0.125599, 0.202059, 0.330559, 0.544863, 0.902124", \
            "0.0138516, 0.0221009, 0.0302268, 0.0465857, 0.0799165, 0.125581, 0.202042, 0.330551, 0.544859, 0.902126", \
            "0.0181655, 0.025872, 0.033254, 0.0485448, 0.0808443, 0.125848, 0.202047, 0.330533, 0.544868, 0.902131", \
            "0.0219493, 0.0295511, 0.0365486, 0.0512357, 0.0827002, 0.12701, 0.202574, 0.330601, 0.544869, 0.902127", \
            "0.025364, 0.0329982, 0.0397278, 0.0538189, 0.0844039, 0.128249, 0.203282, 0.330992, 0.544863, 0.902121", \
            "0.0313195, 0.0392189, 0.0455944, 0.0586513, 0.087784, 0.130466, 0.204923, 0.332007, 0.545473, 0.902131", \
            "0.0365151, 0.0447175, 0.051069, 0.063616, 0.0910898, 0.132603, 0.206221, 0.33296, 0.546174, 0.902581", \
            "0.0455504, 0.0542507, 0.0609398, 0.0728575, 0.0980744, 0.137301, 0.208903, 0.334704, 0.547522, 0.903592", \
            "0.0534444, 0.0625832, 0.0696426, 0.0813748, 0.105069, 0.142372, 0.212016, 0.336393, 0.54874, 0.904535", \
            "0.0672513, 0.0769373, 0.0847615, 0.0970124, 0.119425, 0.153597, 0.219667, 0.341075, 0.55148, 0.906525", \
            "0.0794625, 0.0894827, 0.0980021, 0.111219, 0.133248, 0.165349, 0.228487, 0.347129, 0.555482, 0.908874" \
          );
        }
      }
    }
  }
}

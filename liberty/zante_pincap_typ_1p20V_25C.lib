library (zante_pincap_typ_1p20V_25C) {
  comment : "characterised by zante-pincap with ngspice from the kit's transistor netlists";
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  input_threshold_pct_fall : 50 ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_derate_from_library : 1 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_upper_threshold_pct_rise : 80 ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.2 ;
  default_max_transition : 2.5074 ;
  capacitive_load_unit (1, pf) ;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C ;
  voltage_map (VDD, 1.2) ;
  voltage_map (VSS, 0) ;
  lu_table_template (delay_10x10_1) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
  }
  lu_table_template (delay_10x10_4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.0034069, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
  }
  lu_table_template (delay_10x9_3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
  }
  lu_table_template (delay_9x8_2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.33201, 0.6") ;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A)" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.019406, 0.0254017, 0.0350846, 0.0508571, 0.0768251, 0.119911, 0.191655, 0.3113, 0.510975, 0.844247", \
            "0.0277073, 0.0350333, 0.0445958, 0.0603781, 0.0864293, 0.129609, 0.201438, 0.321141, 0.520855, 0.854151", \
            "0.0360367, 0.0467691, 0.0596922, 0.0759305, 0.101958, 0.145168, 0.21706, 0.336833, 0.536592, 0.86992", \
            "0.0448697, 0.0597112, 0.0777021, 0.0995956, 0.127, 0.170196, 0.242052, 0.361873, 0.561671, 0.895035", \
            "0.0543584, 0.0740314, 0.0983195, 0.128091, 0.16452, 0.210247, 0.282107, 0.401855, 0.601657, 0.93504", \
            "0.0645569, 0.0898493, 0.121672, 0.161346, 0.210238, 0.270278, 0.346071, 0.465781, 0.66545, 0.998829", \
            "0.0753152, 0.107202, 0.147887, 0.199536, 0.26423, 0.344191, 0.442543, 0.567753, 0.767429, 1.10053", \
            "0.0861246, 0.125811, 0.176997, 0.242852, 0.326776, 0.432154, 0.562558, 0.723163, 0.929968, 1.26299", \
            "0.0959752, 0.144901, 0.208575, 0.291318, 0.39823, 0.53473, 0.706217, 0.918488, 1.18013, 1.52182", \
            "0.103204, 0.162886, 0.241403, 0.344295, 0.478605, 0.652466, 0.874551, 1.15345, 1.49867, 1.92448" ) ;
        }
        rise_transition (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0109591, 0.0187518, 0.0321408, 0.0545079, 0.0918285, 0.154143, 0.258166, 0.431802, 0.721691, 1.2056", \
            "0.0164546, 0.0216664, 0.0329235, 0.0545286, 0.0918483, 0.154158, 0.258173, 0.431804, 0.721692, 1.2056", \
            "0.0244943, 0.0310495, 0.039651, 0.0574886, 0.0920211, 0.154197, 0.25819, 0.431823, 0.721692, 1.2056", \
            "0.0345638, 0.0435588, 0.0545382, 0.0691593, 0.0982884, 0.155055, 0.258183, 0.431862, 0.721722, 1.20562", \
            "0.0474229, 0.059754, 0.0745575, 0.0927647, 0.117273, 0.165614, 0.260056, 0.431961, 0.721718, 1.20563", \
            "0.0642166, 0.0806638, 0.100669, 0.124894, 0.154864, 0.195826, 0.276867, 0.434678, 0.721832, 1.20577", \
            "0.086789, 0.108138, 0.134618, 0.167099, 0.20663, 0.255705, 0.324496, 0.460985, 0.72597, 1.20585", \
            "0.117894, 0.145076, 0.179302, 0.222139, 0.274891, 0.339296, 0.419443, 0.534737, 0.765966, 1.21103", \
            "0.161788, 0.195834, 0.239478, 0.294803, 0.364212, 0.449759, 0.554599, 0.685321, 0.879543, 1.27018", \
            "0.225384, 0.267347, 0.321965, 0.392385, 0.482084, 0.594724, 0.733661, 0.903841, 1.11707, 1.44528" ) ;
        }
        cell_fall (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0180533, 0.0229154, 0.0306552, 0.0432, 0.0638522, 0.0981296, 0.155225, 0.250452, 0.409386, 0.674665", \
            "0.0263445, 0.0327655, 0.040674, 0.0532782, 0.0740052, 0.108367, 0.165524, 0.26079, 0.419751, 0.685046", \
            "0.0351501, 0.0445837, 0.0558863, 0.0696287, 0.0903741, 0.124761, 0.18196, 0.277268, 0.436258, 0.701574", \
            "0.0449901, 0.0581929, 0.0740803, 0.0932809, 0.116687, 0.151052, 0.208223, 0.303549, 0.462563, 0.727892", \
            "0.0561655, 0.0739605, 0.0956613, 0.122015, 0.154021, 0.193159, 0.250282, 0.345521, 0.504478, 0.769814", \
            "0.0690312, 0.0923143, 0.12117, 0.156688, 0.200018, 0.252793, 0.317511, 0.412627, 0.571434, 0.836654", \
            "0.0839346, 0.113764, 0.151265, 0.198147, 0.256104, 0.326978, 0.413443, 0.519796, 0.678398, 0.943283", \
            "0.101242, 0.138873, 0.186764, 0.247465, 0.323666, 0.418063, 0.533636, 0.6748, 0.849134, 1.11368", \
            "0.121292, 0.168187, 0.228562, 0.305954, 0.404466, 0.528337, 0.681882, 0.869929, 1.09986, 1.38545", \
            "0.144565, 0.202316, 0.277562, 0.375075, 0.500628, 0.660682, 0.862075, 1.11156, 1.41724, 1.79093" ) ;
        }
        fall_transition (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.00819225, 0.013825, 0.0237744, 0.0403871, 0.0681061, 0.114382, 0.19164, 0.320601, 0.535903, 0.895303", \
            "0.0132292, 0.0169618, 0.0248679, 0.0404009, 0.0681338, 0.114387, 0.191649, 0.320607, 0.535905, 0.895306", \
            "0.0204187, 0.0255499, 0.031916, 0.0441184, 0.0687763, 0.114413, 0.191678, 0.320626, 0.535907, 0.895311", \
            "0.029924, 0.037114, 0.0456876, 0.0564351, 0.0760417, 0.116294, 0.191736, 0.320648, 0.535951, 0.895327", \
            "0.0423997, 0.0524652, 0.0642507, 0.0784351, 0.0962596, 0.12872, 0.195356, 0.320692, 0.536044, 0.895352", \
            "0.0589907, 0.072778, 0.0890342, 0.108268, 0.131549, 0.160999, 0.215409, 0.326593, 0.536139, 0.895379", \
            "0.0814932, 0.099936, 0.121997, 0.148274, 0.179594, 0.217673, 0.266215, 0.358105, 0.544911, 0.895742", \
            "0.112659, 0.136812, 0.166181, 0.201692, 0.244226, 0.295076, 0.357201, 0.437311, 0.593282, 0.908057", \
            "0.156706, 0.187802, 0.226221, 0.273392, 0.330717, 0.399609, 0.482248, 0.583408, 0.716521, 0.981009", \
            "0.220532, 0.259689, 0.309192, 0.370898, 0.446941, 0.539647, 0.651232, 0.785308, 0.950016, 1.17182" ) ;
        }
      }
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00303091 ;
      rise_capacitance : 0.00311865 ;
      fall_capacitance : 0.00294316 ;
      max_transition : 2.5074 ;
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A*B)" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0221388, 0.0281872, 0.0378833, 0.0536469, 0.0796019, 0.122674, 0.194409, 0.314046, 0.513717, 0.846987", \
            "0.0312072, 0.0376545, 0.0473319, 0.0631695, 0.0892475, 0.132425, 0.204242, 0.323933, 0.523639, 0.85693", \
            "0.0409448, 0.050543, 0.0626446, 0.078634, 0.104756, 0.148002, 0.219897, 0.339646, 0.539399, 0.872719", \
            "0.0514249, 0.0647316, 0.081578, 0.102632, 0.12969, 0.172974, 0.244884, 0.364697, 0.564497, 0.897843", \
            "0.0627034, 0.0804902, 0.103298, 0.131952, 0.167553, 0.212916, 0.284883, 0.404655, 0.604492, 0.937854", \
            "0.0747256, 0.097809, 0.127871, 0.166152, 0.214007, 0.273252, 0.348693, 0.468542, 0.668232, 1.00165", \
            "0.0871227, 0.116517, 0.155233, 0.205301, 0.268753, 0.34776, 0.445417, 0.570377, 0.770157, 1.10332", \
            "0.0989953, 0.135961, 0.185061, 0.249283, 0.331908, 0.436272, 0.565867, 0.725902, 0.932521, 1.26567", \
            "0.108631, 0.154653, 0.216246, 0.29751, 0.403301, 0.538928, 0.709751, 0.921478, 1.18271, 1.52419", \
            "0.113054, 0.169838, 0.246454, 0.348289, 0.482051, 0.655511, 0.877383, 1.15611, 1.50108, 1.92667" ) ;
        }
        rise_transition (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0140915, 0.0221091, 0.0354997, 0.057863, 0.0951845, 0.157498, 0.261521, 0.435158, 0.725047, 1.20895", \
            "0.0182019, 0.0241031, 0.0358973, 0.0578709, 0.0951975, 0.157499, 0.261521, 0.435162, 0.725049, 1.20896", \
            "0.0273531, 0.0330032, 0.0418369, 0.0602215, 0.095278, 0.157545, 0.261553, 0.435175, 0.725056, 1.20896", \
            "0.0387501, 0.0465235, 0.0566613, 0.0712164, 0.100887, 0.158257, 0.261617, 0.435196, 0.725072, 1.20897", \
            "0.0534904, 0.0641355, 0.0776522, 0.0949252, 0.119356, 0.168239, 0.263088, 0.435219, 0.725135, 1.20901", \
            "0.0727684, 0.0870562, 0.105282, 0.1281, 0.157074, 0.19801, 0.279641, 0.437974, 0.725291, 1.20908", \
            "0.0985345, 0.117274, 0.14147, 0.172044, 0.210038, 0.257989, 0.326711, 0.463859, 0.729131, 1.20908", \
            "0.133626, 0.157807, 0.189381, 0.229772, 0.280378, 0.343, 0.422011, 0.537161, 0.768531, 1.21428", \
            "0.182424, 0.213234, 0.253904, 0.306361, 0.373039, 0.45616, 0.558791, 0.688154, 0.882361, 1.27332", \
            "0.251608, 0.290453, 0.342158, 0.409625, 0.496033, 0.605426, 0.741354, 0.909004, 1.12021, 1.44803" ) ;
        }
        cell_fall (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0291273, 0.0379976, 0.0522399, 0.075441, 0.113695, 0.177215, 0.283025, 0.459505, 0.754051, 1.24568", \
            "0.0375174, 0.0462195, 0.0604832, 0.0838331, 0.122278, 0.185963, 0.291894, 0.468455, 0.763053, 1.25471", \
            "0.0489565, 0.0599459, 0.0744915, 0.0977631, 0.136253, 0.200057, 0.306109, 0.482764, 0.77743, 1.26913", \
            "0.0617983, 0.0764896, 0.0957008, 0.120707, 0.159021, 0.222781, 0.328893, 0.505627, 0.800362, 1.29211", \
            "0.0766881, 0.0959147, 0.121148, 0.153814, 0.196052, 0.259536, 0.365457, 0.542182, 0.836957, 1.32875", \
            "0.094305, 0.118873, 0.151475, 0.193925, 0.24855, 0.318892, 0.424415, 0.60077, 0.895426, 1.38717", \
            "0.115545, 0.146371, 0.187693, 0.242137, 0.312646, 0.403022, 0.519248, 0.694976, 0.98896, 1.48048", \
            "0.141465, 0.179773, 0.231409, 0.300099, 0.390165, 0.506381, 0.654905, 0.846245, 1.13923, 1.62971", \
            "0.173399, 0.220671, 0.284667, 0.370347, 0.483737, 0.63186, 0.822488, 1.06579, 1.38021, 1.86894", \
            "0.213265, 0.271194, 0.350057, 0.456124, 0.597354, 0.783721, 1.02652, 1.33822, 1.7358, 2.25257" ) ;
        }
        fall_transition (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0194708, 0.0303763, 0.0485271, 0.07881, 0.129352, 0.213714, 0.354537, 0.589601, 0.98204, 1.63713", \
            "0.0212529, 0.0307472, 0.0485417, 0.0788334, 0.129369, 0.213717, 0.354543, 0.589604, 0.982042, 1.63713", \
            "0.029516, 0.036875, 0.0513532, 0.079184, 0.129426, 0.213754, 0.354565, 0.589617, 0.98205, 1.63714", \
            "0.040381, 0.0499583, 0.0627684, 0.0858434, 0.130934, 0.213846, 0.354621, 0.589654, 0.982072, 1.63715", \
            "0.0547906, 0.0671546, 0.0833566, 0.104993, 0.142798, 0.217183, 0.354762, 0.589667, 0.982123, 1.63719", \
            "0.0736502, 0.0897621, 0.110647, 0.137727, 0.173813, 0.236735, 0.360514, 0.589937, 0.982267, 1.63729", \
            "0.0988113, 0.119521, 0.146539, 0.181311, 0.226121, 0.285922, 0.391545, 0.599091, 0.982701, 1.6375", \
            "0.133256, 0.159464, 0.193963, 0.238758, 0.296163, 0.369817, 0.468839, 0.646652, 0.995457, 1.63815", \
            "0.181351, 0.214266, 0.257819, 0.314836, 0.388594, 0.482825, 0.603643, 0.767468, 1.06845, 1.65532", \
            "0.249706, 0.290818, 0.345427, 0.417344, 0.510958, 0.631979, 0.785976, 0.983989, 1.25537, 1.76916" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0261028, 0.0321172, 0.0417937, 0.0575783, 0.0835915, 0.126738, 0.198549, 0.318253, 0.517978, 0.851287", \
            "0.0356918, 0.0416783, 0.0513961, 0.0672394, 0.0933214, 0.136524, 0.208379, 0.328113, 0.527857, 0.861178", \
            "0.0481627, 0.0562527, 0.0669841, 0.0828584, 0.108962, 0.152194, 0.224093, 0.343863, 0.543628, 0.876963", \
            "0.0620247, 0.0732121, 0.0881315, 0.107574, 0.134066, 0.177301, 0.249205, 0.368978, 0.568762, 0.902115", \
            "0.0774756, 0.0924952, 0.112701, 0.139086, 0.172855, 0.217444, 0.289343, 0.409032, 0.608835, 0.942174", \
            "0.094537, 0.11418, 0.140911, 0.176187, 0.221507, 0.278773, 0.353356, 0.473092, 0.672688, 1.00602", \
            "0.11309, 0.138223, 0.172814, 0.219073, 0.279185, 0.355475, 0.451036, 0.575112, 0.774757, 1.10782", \
            "0.132704, 0.164373, 0.208336, 0.267802, 0.346195, 0.446925, 0.573677, 0.731539, 0.937283, 1.2703", \
            "0.152382, 0.19187, 0.247039, 0.322276, 0.422651, 0.553605, 0.720518, 0.929298, 1.18832, 1.52903", \
            "0.17024, 0.218986, 0.287563, 0.381706, 0.508398, 0.675759, 0.892435, 1.16696, 1.5089, 1.93218" ) ;
        }
        rise_transition (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0182251, 0.0263089, 0.039768, 0.0621922, 0.0996033, 0.162003, 0.266116, 0.43985, 0.729839, 1.21385", \
            "0.0204826, 0.02737, 0.0398983, 0.0622079, 0.0996195, 0.162015, 0.266123, 0.439851, 0.729839, 1.21385", \
            "0.0289503, 0.0344816, 0.0445984, 0.0639617, 0.0996875, 0.162033, 0.266147, 0.439863, 0.729851, 1.21385", \
            "0.0407363, 0.0482206, 0.0581647, 0.0737761, 0.104556, 0.16256, 0.266148, 0.439902, 0.729873, 1.21387", \
            "0.0562189, 0.0663246, 0.0794387, 0.0965174, 0.121849, 0.171932, 0.267439, 0.440003, 0.729948, 1.2139", \
            "0.0762869, 0.0899834, 0.107596, 0.130019, 0.158744, 0.200556, 0.283376, 0.442422, 0.73014, 1.21389", \
            "0.102423, 0.120735, 0.144422, 0.174404, 0.212007, 0.259715, 0.329338, 0.467741, 0.733667, 1.21407", \
            "0.136874, 0.161025, 0.192493, 0.232605, 0.282674, 0.345038, 0.423821, 0.539822, 0.772394, 1.21906", \
            "0.183171, 0.214616, 0.25581, 0.30866, 0.375481, 0.458378, 0.560778, 0.689909, 0.8854, 1.277", \
            "0.246891, 0.287456, 0.340618, 0.409416, 0.497077, 0.607107, 0.743278, 0.910907, 1.12218, 1.45105" ) ;
        }
        cell_fall (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0350596, 0.0437177, 0.0577589, 0.0808043, 0.118952, 0.182403, 0.288171, 0.464625, 0.759156, 1.25077", \
            "0.0437242, 0.05238, 0.0665167, 0.0897169, 0.128019, 0.191594, 0.297453, 0.473966, 0.768534, 1.26018", \
            "0.0558339, 0.0655146, 0.0796836, 0.102946, 0.141365, 0.205069, 0.311041, 0.487635, 0.782258, 1.27393", \
            "0.0700541, 0.0822402, 0.0993844, 0.123796, 0.162311, 0.226133, 0.33222, 0.508928, 0.80363, 1.29536", \
            "0.086453, 0.10256, 0.124321, 0.154026, 0.195634, 0.259625, 0.365833, 0.542669, 0.837486, 1.32929", \
            "0.10468, 0.126297, 0.154888, 0.192567, 0.243008, 0.312916, 0.419422, 0.596411, 0.891334, 1.38325", \
            "0.125299, 0.153811, 0.191425, 0.240343, 0.303945, 0.388316, 0.504599, 0.681997, 0.977118, 1.46917", \
            "0.150683, 0.187004, 0.235345, 0.298588, 0.380279, 0.485951, 0.625681, 0.818056, 1.11376, 1.60595", \
            "0.183836, 0.229018, 0.28972, 0.369954, 0.474503, 0.609227, 0.783247, 1.01341, 1.33081, 1.82388", \
            "0.225941, 0.28201, 0.357729, 0.458442, 0.59071, 0.762281, 0.983212, 1.26858, 1.64656, 2.16987" ) ;
        }
        fall_transition (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.019477, 0.0303681, 0.0485242, 0.0788115, 0.129353, 0.213712, 0.354538, 0.589602, 0.98204, 1.63713", \
            "0.0196236, 0.0303888, 0.0485458, 0.078825, 0.129358, 0.213725, 0.354544, 0.589606, 0.982043, 1.63713", \
            "0.023825, 0.0330571, 0.0496125, 0.0788701, 0.129405, 0.213734, 0.354557, 0.589611, 0.982051, 1.63714", \
            "0.0316695, 0.0414738, 0.0563467, 0.0827308, 0.130283, 0.213773, 0.354577, 0.589635, 0.982066, 1.63715", \
            "0.0439173, 0.0548724, 0.0709883, 0.095459, 0.138011, 0.216196, 0.35478, 0.589657, 0.982119, 1.63719", \
            "0.0623487, 0.0751782, 0.093337, 0.119738, 0.159905, 0.229768, 0.359179, 0.589895, 0.982218, 1.63727", \
            "0.08897, 0.10439, 0.125892, 0.155968, 0.199464, 0.265539, 0.381462, 0.597394, 0.982674, 1.63734", \
            "0.125284, 0.144485, 0.171075, 0.207426, 0.257483, 0.329364, 0.43859, 0.632638, 0.99395, 1.63773", \
            "0.172541, 0.197379, 0.231575, 0.277479, 0.338621, 0.421931, 0.540939, 0.722157, 1.04797, 1.65343", \
            "0.23605, 0.267804, 0.311863, 0.371053, 0.448808, 0.551146, 0.689379, 0.886489, 1.18804, 1.73869" ) ;
        }
      }
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00259981 ;
      rise_capacitance : 0.00256222 ;
      fall_capacitance : 0.0026374 ;
      max_transition : 2.5074 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00292751 ;
      rise_capacitance : 0.00302449 ;
      fall_capacitance : 0.00283054 ;
      max_transition : 2.5074 ;
    }
  }
  cell (sg13g2_nor3_2) {
    area : 16.3296 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A+B+C)" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.6 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_9x8_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.33201, 0.6") ;
          values ( \
            "0.0632105, 0.0940633, 0.128905, 0.190951, 0.302105, 0.50195, 1.51003, 2.67836", \
            "0.082633, 0.113074, 0.147897, 0.210152, 0.321717, 0.52199, 1.53064, 2.69912", \
            "0.0965967, 0.128735, 0.163423, 0.225608, 0.337153, 0.537549, 1.54655, 2.71515", \
            "0.111421, 0.14811, 0.1858, 0.248213, 0.359708, 0.56008, 1.5694, 2.73814", \
            "0.126604, 0.170141, 0.212817, 0.281459, 0.39421, 0.594597, 1.60401, 2.77293", \
            "0.140303, 0.194521, 0.24512, 0.323259, 0.44665, 0.649024, 1.6584, 2.8274", \
            "0.152265, 0.221022, 0.282948, 0.375081, 0.514943, 0.734202, 1.74526, 2.91413", \
            "0.167344, 0.252344, 0.328318, 0.4391, 0.602002, 0.848497, 1.8847, 3.05306", \
            "0.191054, 0.293678, 0.385617, 0.519213, 0.71242, 0.99635, 2.10907, 3.27693" ) ;
        }
        rise_transition (delay_9x8_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.33201, 0.6") ;
          values ( \
            "0.0388619, 0.0795552, 0.126635, 0.211356, 0.363958, 0.638955, 2.02756, 3.63724", \
            "0.0393602, 0.0796319, 0.126716, 0.211402, 0.36398, 0.638968, 2.02756, 3.63724", \
            "0.0446731, 0.0821311, 0.12742, 0.211501, 0.364044, 0.638995, 2.02758, 3.63725", \
            "0.0534596, 0.0913812, 0.133905, 0.214335, 0.364204, 0.639028, 2.02759, 3.63726", \
            "0.067853, 0.107351, 0.150829, 0.226372, 0.369986, 0.639218, 2.02766, 3.63731", \
            "0.0923534, 0.133444, 0.178189, 0.255157, 0.390419, 0.648741, 2.02786, 3.63742", \
            "0.132477, 0.175318, 0.221601, 0.300947, 0.437281, 0.680407, 2.02818, 3.63752", \
            "0.190576, 0.236842, 0.286535, 0.36989, 0.511398, 0.754069, 2.04399, 3.63839", \
            "0.263023, 0.317578, 0.375131, 0.468088, 0.619572, 0.872859, 2.11096, 3.65368" ) ;
        }
        cell_fall (delay_10x9_3) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.0215697, 0.0305196, 0.0400979, 0.0565496, 0.0852669, 0.136137, 0.227064, 0.390338, 0.684178", \
            "0.032316, 0.0408774, 0.0503423, 0.0667706, 0.0954962, 0.146381, 0.237318, 0.400598, 0.694441", \
            "0.045758, 0.0571555, 0.0670409, 0.083283, 0.111984, 0.162862, 0.253805, 0.417087, 0.710933", \
            "0.0615812, 0.0772224, 0.0908383, 0.109804, 0.138413, 0.189255, 0.280149, 0.443421, 0.737261", \
            "0.0802258, 0.101258, 0.119752, 0.145538, 0.180382, 0.231427, 0.322243, 0.485408, 0.779228", \
            "0.102017, 0.129778, 0.154557, 0.189319, 0.236288, 0.298345, 0.389488, 0.552478, 0.846118", \
            "0.127239, 0.163267, 0.195931, 0.242257, 0.305318, 0.388474, 0.496564, 0.659512, 0.95279", \
            "0.156099, 0.202171, 0.244484, 0.305338, 0.389157, 0.500378, 0.644502, 0.830271, 1.12323", \
            "0.188693, 0.246824, 0.30086, 0.379507, 0.489345, 0.637078, 0.829436, 1.07585, 1.39495", \
            "0.225054, 0.297502, 0.365565, 0.465784, 0.607556, 0.801076, 1.05647, 1.38473, 1.80215" ) ;
        }
        fall_transition (delay_10x9_3) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.0141755, 0.0251533, 0.0371437, 0.0582711, 0.0960585, 0.164074, 0.28663, 0.507435, 0.905322", \
            "0.0166549, 0.025641, 0.0369664, 0.0581933, 0.0960507, 0.164088, 0.286634, 0.507439, 0.905324", \
            "0.0242994, 0.0315613, 0.0406261, 0.0592125, 0.0960348, 0.164121, 0.286661, 0.507452, 0.905329", \
            "0.034992, 0.044499, 0.0527374, 0.0673941, 0.0991526, 0.164188, 0.286656, 0.507466, 0.90535", \
            "0.0496382, 0.0624655, 0.0732545, 0.0883809, 0.113677, 0.170068, 0.286829, 0.507586, 0.905408", \
            "0.0695214, 0.0870661, 0.101525, 0.121228, 0.148124, 0.193328, 0.295441, 0.507786, 0.905547", \
            "0.0963288, 0.120409, 0.140084, 0.166457, 0.201346, 0.248132, 0.330797, 0.518477, 0.90568", \
            "0.132461, 0.165316, 0.19222, 0.22804, 0.274595, 0.3351, 0.415534, 0.5698, 0.917066", \
            "0.181371, 0.225772, 0.262405, 0.311233, 0.374272, 0.45474, 0.558185, 0.697801, 0.988796", \
            "0.248277, 0.307974, 0.357343, 0.4235, 0.50916, 0.617848, 0.754806, 0.93048, 1.17834" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_9x8_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.33201, 0.6") ;
          values ( \
            "0.0573277, 0.0881789, 0.12302, 0.185066, 0.296219, 0.496065, 1.50414, 2.67248", \
            "0.0760218, 0.106519, 0.141314, 0.203567, 0.315128, 0.5154, 1.52405, 2.69253", \
            "0.0890109, 0.123552, 0.158306, 0.220475, 0.332026, 0.53244, 1.54144, 2.71004", \
            "0.102868, 0.144754, 0.184601, 0.24742, 0.35894, 0.55934, 1.56868, 2.73743", \
            "0.11728, 0.169682, 0.217232, 0.289077, 0.402123, 0.602548, 1.61203, 2.78095", \
            "0.133341, 0.19854, 0.257022, 0.342568, 0.469852, 0.672021, 1.68136, 2.85033", \
            "0.155048, 0.233938, 0.305121, 0.408971, 0.559319, 0.782428, 1.79259, 2.96129", \
            "0.185409, 0.279958, 0.365469, 0.490716, 0.671737, 0.933025, 1.97078, 3.13904", \
            "0.224036, 0.338301, 0.441483, 0.592384, 0.810537, 1.12361, 2.2561, 3.42376" ) ;
        }
        rise_transition (delay_9x8_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.33201, 0.6") ;
          values ( \
            "0.0388593, 0.0795588, 0.126635, 0.211356, 0.363958, 0.638955, 2.02756, 3.63724", \
            "0.0409375, 0.0797796, 0.126722, 0.211401, 0.363981, 0.638968, 2.02756, 3.63724", \
            "0.0504322, 0.084966, 0.128598, 0.211431, 0.363978, 0.638998, 2.02757, 3.63725", \
            "0.0631684, 0.0997915, 0.138921, 0.216137, 0.364208, 0.639041, 2.02759, 3.63726", \
            "0.0827953, 0.122435, 0.163606, 0.233512, 0.372176, 0.639342, 2.02768, 3.63729", \
            "0.11133, 0.155401, 0.199958, 0.272879, 0.399142, 0.650307, 2.02774, 3.63733", \
            "0.149747, 0.200018, 0.250645, 0.330852, 0.460479, 0.690197, 2.02838, 3.63764", \
            "0.198747, 0.258205, 0.317356, 0.409983, 0.55358, 0.783933, 2.04253, 3.63768", \
            "0.265199, 0.33592, 0.406071, 0.514392, 0.680003, 0.934935, 2.12051, 3.65214" ) ;
        }
        cell_fall (delay_10x9_3) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.0214883, 0.0297673, 0.0387845, 0.0546138, 0.0827459, 0.133125, 0.223661, 0.386634, 0.680249", \
            "0.0314028, 0.0399162, 0.0489965, 0.0648866, 0.093064, 0.143477, 0.234037, 0.397023, 0.690645", \
            "0.0432146, 0.0552178, 0.0654166, 0.0813407, 0.109559, 0.159982, 0.250563, 0.413564, 0.707195", \
            "0.0566963, 0.0735133, 0.0878195, 0.107419, 0.13593, 0.186356, 0.276898, 0.439914, 0.733547", \
            "0.0721282, 0.0950152, 0.114698, 0.141605, 0.177407, 0.228493, 0.318969, 0.481889, 0.775515", \
            "0.0896407, 0.120112, 0.146647, 0.183197, 0.231732, 0.295027, 0.386169, 0.548928, 0.842395", \
            "0.10913, 0.148968, 0.18411, 0.233031, 0.29847, 0.383536, 0.493011, 0.655927, 0.949043", \
            "0.13021, 0.181485, 0.227295, 0.291807, 0.379052, 0.493146, 0.639436, 0.826596, 1.11943", \
            "0.15183, 0.217122, 0.276035, 0.359857, 0.474594, 0.62643, 0.822051, 1.07068, 1.39104", \
            "0.172243, 0.254404, 0.329321, 0.436889, 0.585717, 0.785387, 1.04566, 1.37738, 1.79718" ) ;
        }
        fall_transition (delay_10x9_3) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.0118185, 0.0219958, 0.0336378, 0.0545887, 0.0923249, 0.160331, 0.282843, 0.503578, 0.901376", \
            "0.0146545, 0.0229384, 0.0338038, 0.0546219, 0.092343, 0.160339, 0.282849, 0.50358, 0.901378", \
            "0.0221258, 0.0295047, 0.0380098, 0.0560548, 0.0923863, 0.160385, 0.282862, 0.503595, 0.901386", \
            "0.0324463, 0.0423314, 0.0507748, 0.0648985, 0.0960267, 0.160463, 0.282934, 0.503627, 0.901392", \
            "0.0465401, 0.0600181, 0.0711141, 0.0864997, 0.111272, 0.166787, 0.283002, 0.503725, 0.901451", \
            "0.065624, 0.084165, 0.0991153, 0.119201, 0.146324, 0.190863, 0.292089, 0.50391, 0.901574", \
            "0.0913693, 0.116852, 0.137263, 0.164212, 0.199442, 0.246455, 0.32813, 0.515134, 0.901765", \
            "0.126235, 0.161066, 0.188934, 0.225504, 0.272571, 0.333295, 0.413876, 0.566933, 0.91349", \
            "0.173919, 0.221078, 0.25896, 0.308673, 0.372293, 0.452968, 0.556566, 0.696072, 0.985703", \
            "0.239937, 0.303317, 0.354336, 0.421603, 0.507767, 0.616517, 0.753227, 0.928846, 1.17607" ) ;
        }
      }
      timing () {
        related_pin : "C" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_10x10_4) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.0034069, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.0399577, 0.0514995, 0.0716684, 0.106993, 0.16943, 0.280854, 0.48087, 0.840791, 1.4891, 2.65747", \
            "0.0464019, 0.0574807, 0.0773421, 0.112651, 0.175358, 0.287162, 0.487513, 0.847673, 1.49614, 2.6646", \
            "0.0580125, 0.0694386, 0.0886597, 0.123534, 0.186055, 0.297979, 0.498595, 0.859013, 1.50767, 2.67626", \
            "0.0703767, 0.0854287, 0.108118, 0.142547, 0.204501, 0.316127, 0.516755, 0.877356, 1.52621, 2.69495", \
            "0.0845492, 0.103373, 0.131751, 0.173262, 0.235458, 0.346293, 0.546484, 0.906994, 1.55595, 2.72481", \
            "0.101326, 0.124272, 0.159331, 0.210904, 0.284843, 0.396033, 0.595155, 0.954989, 1.60371, 2.77258", \
            "0.12188, 0.149447, 0.191835, 0.25513, 0.346585, 0.476012, 0.674657, 1.03289, 1.68069, 2.84911", \
            "0.147465, 0.180503, 0.231285, 0.307589, 0.419518, 0.579147, 0.803509, 1.15959, 1.80507, 2.97199", \
            "0.179602, 0.219221, 0.280092, 0.371413, 0.50625, 0.701606, 0.977593, 1.36481, 2.00646, 3.17008", \
            "0.22056, 0.268016, 0.341029, 0.450377, 0.61163, 0.847163, 1.18527, 1.65964, 2.33249, 3.49004" ) ;
        }
        rise_transition (delay_10x10_4) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.0034069, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.038464, 0.0532338, 0.0795263, 0.126632, 0.211355, 0.363958, 0.638955, 1.13451, 2.02756, 3.63724", \
            "0.038428, 0.0527934, 0.0794374, 0.126633, 0.211359, 0.363959, 0.638958, 1.13451, 2.02756, 3.63724", \
            "0.0454245, 0.0571677, 0.0804968, 0.126517, 0.211399, 0.363969, 0.63897, 1.13451, 2.02756, 3.63724", \
            "0.0574901, 0.0700686, 0.0899175, 0.130474, 0.211171, 0.364041, 0.638979, 1.13453, 2.02757, 3.63725", \
            "0.0699762, 0.0858057, 0.110483, 0.146218, 0.218509, 0.364177, 0.639051, 1.13458, 2.02759, 3.63725", \
            "0.0873964, 0.106101, 0.134754, 0.177906, 0.24335, 0.37485, 0.639081, 1.13473, 2.02766, 3.63731", \
            "0.111151, 0.133158, 0.167295, 0.218269, 0.293563, 0.412193, 0.653151, 1.13509, 2.02773, 3.63734", \
            "0.144145, 0.169973, 0.210262, 0.271259, 0.360867, 0.491267, 0.707898, 1.15064, 2.02839, 3.63753", \
            "0.190646, 0.221313, 0.268703, 0.340791, 0.448234, 0.603679, 0.829409, 1.22797, 2.04229, 3.63825", \
            "0.257346, 0.293818, 0.350041, 0.434944, 0.562, 0.749226, 1.01784, 1.41193, 2.14837, 3.64836" ) ;
        }
        cell_fall (delay_10x10_4) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.0034069, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.0183074, 0.0213007, 0.0264296, 0.0353048, 0.0509592, 0.0789146, 0.129137, 0.219546, 0.382423, 0.675971", \
            "0.0268799, 0.0309556, 0.0365858, 0.0455294, 0.0612779, 0.0893096, 0.13959, 0.230039, 0.392939, 0.686499", \
            "0.0358336, 0.0418809, 0.050337, 0.0617048, 0.0777108, 0.105804, 0.156121, 0.246607, 0.40953, 0.703104", \
            "0.0455084, 0.0540265, 0.066023, 0.0821568, 0.103252, 0.132143, 0.182477, 0.272952, 0.435887, 0.729476", \
            "0.0559917, 0.0675605, 0.0840093, 0.106318, 0.135513, 0.173039, 0.224564, 0.314988, 0.477869, 0.771443", \
            "0.0671545, 0.0824863, 0.104468, 0.134597, 0.17437, 0.225478, 0.290624, 0.382103, 0.544855, 0.838311", \
            "0.0784939, 0.0984496, 0.12728, 0.1672, 0.220502, 0.289558, 0.377325, 0.488699, 0.651817, 0.944934", \
            "0.0889186, 0.114534, 0.15183, 0.203925, 0.274237, 0.366415, 0.484396, 0.633439, 0.822389, 1.11525", \
            "0.0964908, 0.128947, 0.176589, 0.243761, 0.335322, 0.456794, 0.61405, 0.813639, 1.06496, 1.38686", \
            "0.0978621, 0.138487, 0.198664, 0.284299, 0.402235, 0.56038, 0.767593, 1.0336, 1.36935, 1.79179" ) ;
        }
        fall_transition (delay_10x10_4) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.0034069, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.00829614, 0.0116523, 0.0180936, 0.029703, 0.0506067, 0.0882938, 0.156226, 0.278657, 0.499301, 0.897004", \
            "0.0128535, 0.0150544, 0.0198145, 0.0300603, 0.0506133, 0.0883155, 0.156238, 0.278662, 0.499305, 0.897006", \
            "0.019955, 0.0231012, 0.0277314, 0.035309, 0.0525115, 0.088345, 0.156267, 0.27867, 0.499314, 0.897013", \
            "0.0297541, 0.0341074, 0.0402814, 0.0489574, 0.0623491, 0.0924882, 0.156323, 0.278712, 0.499345, 0.897035", \
            "0.0431109, 0.0491616, 0.0575972, 0.0690602, 0.0846634, 0.108664, 0.163215, 0.2788, 0.499372, 0.897026", \
            "0.0613147, 0.0696368, 0.0812119, 0.0967089, 0.117137, 0.144452, 0.188081, 0.288353, 0.499615, 0.89713", \
            "0.0862748, 0.0976145, 0.11337, 0.134406, 0.161829, 0.197394, 0.244617, 0.325289, 0.511316, 0.897423", \
            "0.120841, 0.136116, 0.157406, 0.185896, 0.222886, 0.270294, 0.331242, 0.41205, 0.56396, 0.909485", \
            "0.169335, 0.189549, 0.218052, 0.256494, 0.306373, 0.370093, 0.450883, 0.554501, 0.693806, 0.982381", \
            "0.238314, 0.264723, 0.302458, 0.353862, 0.420914, 0.506612, 0.614851, 0.751317, 0.926849, 1.17336" ) ;
        }
      }
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00524694 ;
      rise_capacitance : 0.00518076 ;
      fall_capacitance : 0.00531313 ;
      max_transition : 2.5074 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00458999 ;
      rise_capacitance : 0.00468201 ;
      fall_capacitance : 0.00449798 ;
      max_transition : 2.5074 ;
    }
    pin (C) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00426615 ;
      rise_capacitance : 0.00443042 ;
      fall_capacitance : 0.00410189 ;
      max_transition : 2.5074 ;
    }
  }
}

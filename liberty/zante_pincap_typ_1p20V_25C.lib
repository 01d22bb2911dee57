library (zante_pincap_typ_1p20V_25C) {
  comment : "characterised by zante-pincap with ngspice from the kit's transistor netlists";
  /* The delay and transition tables were made with the input edge of decks/input_edge.toml:
     the rising part of the output edge of sg13g2_inv_1 driving four copies of itself at
     typ_1p20V_25C, 43 points, scaled so that the time between the slew thresholds is the
     table slew and mirrored for a falling input. The capacitances were taken with an ideal
     ramp over the ramp's own time. */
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
  lu_table_template (delay_10x10_3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
  }
  lu_table_template (delay_10x7_8) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.011254, 0.025857, 0.12107, 0.25668, 1.1408, 2.4") ;
  }
  lu_table_template (delay_10x8_7) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.011254, 0.025857, 0.056552, 0.12107, 0.25668, 1.1408, 2.4") ;
  }
  lu_table_template (delay_10x9_4) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.47707, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
  }
  lu_table_template (delay_8x7_5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
  }
  lu_table_template (delay_9x10_1) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.0034069, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
  }
  lu_table_template (delay_9x10_2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
  }
  lu_table_template (delay_9x7_6) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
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
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0030306 ;
      rise_capacitance : 0.00311841 ;
      fall_capacitance : 0.00294279 ;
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
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00259959 ;
      rise_capacitance : 0.00256186 ;
      fall_capacitance : 0.00263731 ;
      max_transition : 2.5074 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00292653 ;
      rise_capacitance : 0.0030241 ;
      fall_capacitance : 0.00282895 ;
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
        cell_rise (delay_9x10_1) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.0034069, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.0659909, 0.0771722, 0.0968403, 0.131606, 0.193532, 0.30472, 0.504594, 0.863849, 1.51066, 2.67902", \
            "0.0885715, 0.0999969, 0.119828, 0.154794, 0.217052, 0.328546, 0.52867, 0.888464, 1.5359, 2.70472", \
            "0.102738, 0.115751, 0.137102, 0.172932, 0.235629, 0.347229, 0.54747, 0.907736, 1.5565, 2.72241", \
            "0.114304, 0.130658, 0.15705, 0.197394, 0.262508, 0.375115, 0.575652, 0.936153, 1.58475, 2.7528", \
            "0.126112, 0.14425, 0.174603, 0.224571, 0.29956, 0.417104, 0.619284, 0.979991, 1.62887, 2.79678", \
            "0.138353, 0.159093, 0.193183, 0.249131, 0.340092, 0.475854, 0.6863, 1.04941, 1.69872, 2.8673", \
            "0.149861, 0.174719, 0.214327, 0.277345, 0.378702, 0.541896, 0.781952, 1.1576, 1.80984, 2.97923", \
            "0.160621, 0.191179, 0.238753, 0.311845, 0.425436, 0.606213, 0.894875, 1.31517, 1.98334, 3.15607", \
            "0.175771, 0.212512, 0.26937, 0.355567, 0.485715, 0.686288, 1.00568, 1.51139, 2.24169, 3.43599" ) ;
        }
        rise_transition (delay_9x10_1) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.0034069, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.18333, 0.33201, 0.6") ;
          values ( \
            "0.0388563, 0.0533912, 0.079556, 0.126632, 0.211359, 0.363964, 0.638978, 1.13455, 2.02759, 3.63733", \
            "0.041309, 0.0551983, 0.080655, 0.127081, 0.211472, 0.36397, 0.638968, 1.13454, 2.02763, 3.63738", \
            "0.0498366, 0.06252, 0.0860521, 0.130298, 0.212825, 0.364304, 0.638996, 1.13453, 2.02763, 3.63733", \
            "0.0626573, 0.077326, 0.101529, 0.14323, 0.220163, 0.367065, 0.639593, 1.13458, 2.02762, 3.63737", \
            "0.0728556, 0.0912196, 0.122034, 0.168459, 0.243957, 0.380614, 0.644219, 1.13545, 2.02766, 3.63734", \
            "0.0873856, 0.106552, 0.140459, 0.198304, 0.284433, 0.420217, 0.665576, 1.14199, 2.02873, 3.63735", \
            "0.11246, 0.131915, 0.166492, 0.227186, 0.331198, 0.485876, 0.728919, 1.17341, 2.03725, 3.63851", \
            "0.154284, 0.173938, 0.208755, 0.270159, 0.377997, 0.562984, 0.835145, 1.27055, 2.07938, 3.64883", \
            "0.214908, 0.235488, 0.272131, 0.335679, 0.445894, 0.639402, 0.966637, 1.44194, 2.22383, 3.70303" ) ;
        }
      }
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00524699 ;
      rise_capacitance : 0.00518083 ;
      fall_capacitance : 0.00531316 ;
      max_transition : 2.5074 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00458987 ;
      rise_capacitance : 0.00468185 ;
      fall_capacitance : 0.0044979 ;
      max_transition : 2.5074 ;
    }
    pin (C) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00426613 ;
      rise_capacitance : 0.00443037 ;
      fall_capacitance : 0.00410188 ;
      max_transition : 2.5074 ;
    }
  }
  cell (sg13g2_a22oi_1) {
    area : 10.8864 ;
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
      function : "!((A1*A2)+(B1*B2))" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A1" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "A2&!B1&B2" ;
        cell_rise (delay_9x10_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0687999, 0.0810592, 0.101008, 0.133724, 0.187758, 0.277357, 0.426471, 0.674646, 1.08924, 1.78463", \
            "0.0959961, 0.108614, 0.128931, 0.162025, 0.21642, 0.306485, 0.45616, 0.705484, 1.12156, 1.81202", \
            "0.116437, 0.130334, 0.151834, 0.185766, 0.240641, 0.330939, 0.480809, 0.730318, 1.14601, 1.84059", \
            "0.138045, 0.156663, 0.182567, 0.219937, 0.276981, 0.36853, 0.518838, 0.768577, 1.18462, 1.87842", \
            "0.155793, 0.179416, 0.215227, 0.264145, 0.329388, 0.425855, 0.578246, 0.828742, 1.24526, 1.93991", \
            "0.174965, 0.202, 0.243523, 0.30631, 0.394584, 0.507569, 0.669428, 0.923447, 1.34121, 2.03664", \
            "0.196315, 0.227761, 0.275298, 0.346956, 0.454181, 0.606507, 0.798288, 1.06848, 1.49274, 2.18949", \
            "0.219401, 0.257087, 0.312882, 0.395099, 0.516849, 0.697499, 0.953992, 1.27425, 1.72305, 2.42983", \
            "0.245181, 0.290696, 0.357434, 0.453903, 0.593301, 0.797404, 1.09901, 1.52524, 2.05477, 2.80023" ) ;
        }
        rise_transition (delay_9x10_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.045296, 0.0615678, 0.088625, 0.133657, 0.208672, 0.333739, 0.542367, 0.890491, 1.47149, 2.44126", \
            "0.0476548, 0.0633079, 0.0896843, 0.134136, 0.208804, 0.333743, 0.542377, 0.890494, 1.47153, 2.44131", \
            "0.0564513, 0.0705009, 0.0948932, 0.137397, 0.210352, 0.334252, 0.54244, 0.890489, 1.47151, 2.4413", \
            "0.0764736, 0.0909169, 0.113266, 0.150661, 0.218149, 0.337827, 0.543604, 0.890666, 1.47154, 2.44129", \
            "0.0970039, 0.11823, 0.146246, 0.185199, 0.245815, 0.353558, 0.550549, 0.892844, 1.47182, 2.44132", \
            "0.115308, 0.141086, 0.18102, 0.23469, 0.302553, 0.403257, 0.578867, 0.904828, 1.47546, 2.44176", \
            "0.14228, 0.16958, 0.213186, 0.281472, 0.377293, 0.494065, 0.661976, 0.951422, 1.49474, 2.44745", \
            "0.184566, 0.213287, 0.258861, 0.331391, 0.445543, 0.609544, 0.806622, 1.08633, 1.56857, 2.47698", \
            "0.246667, 0.278147, 0.326976, 0.40334, 0.524165, 0.714574, 0.989178, 1.31723, 1.78327, 2.59237" ) ;
        }
      }
      timing () {
        related_pin : "A1" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "A2&B1&!B2" ;
        cell_rise (delay_10x10_3) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.058689, 0.0708729, 0.0906675, 0.123148, 0.176969, 0.266481, 0.415424, 0.663708, 1.07769, 1.77318", \
            "0.0852522, 0.0980323, 0.118343, 0.151328, 0.205554, 0.295497, 0.444958, 0.694261, 1.11018, 1.80071", \
            "0.103462, 0.118532, 0.14064, 0.174797, 0.2297, 0.319885, 0.469624, 0.71909, 1.13458, 1.82917", \
            "0.119083, 0.140395, 0.169215, 0.208072, 0.265791, 0.357399, 0.507627, 0.75726, 1.17318, 1.86694", \
            "0.126077, 0.149407, 0.183591, 0.228169, 0.289483, 0.383055, 0.534095, 0.783957, 1.20029, 1.89481", \
            "0.133378, 0.158351, 0.196116, 0.249094, 0.316987, 0.414219, 0.566946, 0.817407, 1.23387, 1.92835", \
            "0.148857, 0.177653, 0.220966, 0.285835, 0.378265, 0.494568, 0.657327, 0.91205, 1.32979, 2.02505", \
            "0.164861, 0.199145, 0.249386, 0.323399, 0.433043, 0.589574, 0.784988, 1.05638, 1.48121, 2.17801", \
            "0.180523, 0.222468, 0.282409, 0.368169, 0.492712, 0.675918, 0.937119, 1.26147, 1.71117, 2.41826", \
            "0.197548, 0.248553, 0.320849, 0.422357, 0.56583, 0.773001, 1.07719, 1.50765, 2.04192, 2.78837" ) ;
        }
        rise_transition (delay_10x10_3) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0367643, 0.0528661, 0.0797561, 0.124623, 0.19946, 0.324344, 0.532767, 0.8807, 1.46152, 2.43115", \
            "0.0402783, 0.0553318, 0.0811891, 0.125256, 0.199649, 0.324362, 0.532787, 0.880702, 1.46153, 2.43111", \
            "0.0514313, 0.0644664, 0.0876683, 0.12913, 0.20145, 0.32494, 0.532866, 0.880696, 1.46152, 2.4311", \
            "0.0700633, 0.0854304, 0.108019, 0.144412, 0.210177, 0.328932, 0.534105, 0.880882, 1.46154, 2.43107", \
            "0.0784469, 0.0976734, 0.12303, 0.159976, 0.22122, 0.334559, 0.536448, 0.881501, 1.46157, 2.43112", \
            "0.0855563, 0.108738, 0.139645, 0.179696, 0.239981, 0.345739, 0.54148, 0.883193, 1.46187, 2.43111", \
            "0.103124, 0.128904, 0.169652, 0.226873, 0.296814, 0.397464, 0.571144, 0.895599, 1.46559, 2.43157", \
            "0.130735, 0.157654, 0.200977, 0.269565, 0.368681, 0.488016, 0.656039, 0.94376, 1.48532, 2.43731", \
            "0.174485, 0.202478, 0.247391, 0.319272, 0.433525, 0.600465, 0.800282, 1.08014, 1.5613, 2.46747", \
            "0.237884, 0.268239, 0.316332, 0.391871, 0.511908, 0.70212, 0.980096, 1.31047, 1.77683, 2.58432" ) ;
        }
      }
      timing () {
        related_pin : "A2" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "A1&!B1&B2" ;
        cell_rise (delay_10x9_4) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.47707, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0776101, 0.109663, 0.142373, 0.196474, 0.286351, 0.4354, 0.683448, 1.09832, 1.79329", \
            "0.105794, 0.138292, 0.171214, 0.225476, 0.31545, 0.465136, 0.714281, 1.13037, 1.82107", \
            "0.127658, 0.16186, 0.195436, 0.250057, 0.340173, 0.489849, 0.739212, 1.15497, 1.84949", \
            "0.153799, 0.194305, 0.230585, 0.287062, 0.378139, 0.528205, 0.777828, 1.19375, 1.88743", \
            "0.176469, 0.231985, 0.27735, 0.34056, 0.43602, 0.587992, 0.838201, 1.25455, 1.94914", \
            "0.187367, 0.248641, 0.302392, 0.373745, 0.474245, 0.629489, 0.880875, 1.29747, 1.9916", \
            "0.198932, 0.264585, 0.325281, 0.408974, 0.518934, 0.679634, 0.933292, 1.35072, 2.04593", \
            "0.224458, 0.299599, 0.369158, 0.474255, 0.622077, 0.809842, 1.07928, 1.50265, 2.19903", \
            "0.253719, 0.341368, 0.420788, 0.539925, 0.717962, 0.970235, 1.28603, 1.73361, 2.43975", \
            "0.288191, 0.392202, 0.484459, 0.620185, 0.821165, 1.11952, 1.54135, 2.06631, 2.81077" ) ;
        }
        rise_transition (delay_10x9_4) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.47707, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0537373, 0.0974395, 0.142663, 0.217868, 0.343131, 0.551951, 0.900283, 1.48152, 2.45157", \
            "0.0555527, 0.0983089, 0.143075, 0.217988, 0.343139, 0.551956, 0.900284, 1.48152, 2.45149", \
            "0.0626411, 0.102734, 0.145939, 0.219393, 0.343594, 0.552022, 0.900268, 1.48152, 2.45151", \
            "0.0821516, 0.11914, 0.157763, 0.226468, 0.346944, 0.553134, 0.900422, 1.48153, 2.45148", \
            "0.107016, 0.152464, 0.190991, 0.252335, 0.361747, 0.559796, 0.902502, 1.4818, 2.45153", \
            "0.117207, 0.172425, 0.214827, 0.27711, 0.379707, 0.56906, 0.906258, 1.48276, 2.45156", \
            "0.127364, 0.191403, 0.241843, 0.308596, 0.409827, 0.586786, 0.914272, 1.48535, 2.45198", \
            "0.153777, 0.22511, 0.292859, 0.38546, 0.500421, 0.668562, 0.960249, 1.50448, 2.45752", \
            "0.194273, 0.269789, 0.342956, 0.457364, 0.618197, 0.813071, 1.09336, 1.57753, 2.4866", \
            "0.25313, 0.33549, 0.413234, 0.535201, 0.726314, 0.998385, 1.32388, 1.79016, 2.60088" ) ;
        }
      }
      timing () {
        related_pin : "A2" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "A1&B1&!B2" ;
        cell_rise (delay_9x10_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0674858, 0.0795191, 0.0992377, 0.131753, 0.185634, 0.275132, 0.424156, 0.672514, 1.08669, 1.78185", \
            "0.0952466, 0.10769, 0.127745, 0.160528, 0.21461, 0.304403, 0.45387, 0.703051, 1.11903, 1.80928", \
            "0.115776, 0.129581, 0.150892, 0.184593, 0.239151, 0.329123, 0.478708, 0.728002, 1.14354, 1.83807", \
            "0.137347, 0.155858, 0.181722, 0.219023, 0.275806, 0.36703, 0.517003, 0.766449, 1.18227, 1.87592", \
            "0.155222, 0.178798, 0.214464, 0.26322, 0.328382, 0.424623, 0.57672, 0.826883, 1.24311, 1.93754", \
            "0.174334, 0.201347, 0.242814, 0.305519, 0.393673, 0.506454, 0.668151, 0.921899, 1.33932, 2.03447", \
            "0.195481, 0.227013, 0.274613, 0.346243, 0.453495, 0.605658, 0.797382, 1.06716, 1.49116, 2.18757", \
            "0.218602, 0.256416, 0.312319, 0.394564, 0.516129, 0.696751, 0.95302, 1.27333, 1.72177, 2.42821", \
            "0.245652, 0.29115, 0.357797, 0.454112, 0.593289, 0.79695, 1.09806, 1.52406, 2.05389, 2.79894" ) ;
        }
        rise_transition (delay_9x10_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0453136, 0.0615758, 0.0886263, 0.133657, 0.20867, 0.333737, 0.542369, 0.890489, 1.47151, 2.44127", \
            "0.0478256, 0.0634584, 0.0897594, 0.134181, 0.208832, 0.333754, 0.542365, 0.890488, 1.47152, 2.44132", \
            "0.056723, 0.0708091, 0.09517, 0.137575, 0.210471, 0.334274, 0.542448, 0.890474, 1.47152, 2.44131", \
            "0.0763645, 0.0910192, 0.113634, 0.151104, 0.218445, 0.337996, 0.54364, 0.890669, 1.47153, 2.44127", \
            "0.0967114, 0.11799, 0.146265, 0.185496, 0.246326, 0.353988, 0.55072, 0.892892, 1.47183, 2.44132", \
            "0.114888, 0.140773, 0.180773, 0.234594, 0.302758, 0.403853, 0.579379, 0.905003, 1.47552, 2.44179", \
            "0.141328, 0.168864, 0.212624, 0.281191, 0.377217, 0.494382, 0.662672, 0.951883, 1.49492, 2.4475", \
            "0.182412, 0.211536, 0.257599, 0.330395, 0.445043, 0.609552, 0.806928, 1.08688, 1.56921, 2.47719", \
            "0.24122, 0.27369, 0.323653, 0.401008, 0.522579, 0.713704, 0.989213, 1.31728, 1.78393, 2.59294" ) ;
        }
      }
    }
    pin (A1) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00266414 ;
      rise_capacitance : 0.00259394 ;
      fall_capacitance : 0.00273435 ;
      max_transition : 2.5074 ;
    }
    pin (A2) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00292332 ;
      rise_capacitance : 0.00295565 ;
      fall_capacitance : 0.00289098 ;
      max_transition : 2.5074 ;
    }
    pin (B1) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00269256 ;
      rise_capacitance : 0.00282534 ;
      fall_capacitance : 0.00255979 ;
      max_transition : 2.5074 ;
    }
    pin (B2) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00243251 ;
      rise_capacitance : 0.00246512 ;
      fall_capacitance : 0.0023999 ;
      max_transition : 2.5074 ;
    }
  }
  cell (sg13g2_xnor2_1) {
    area : 14.5152 ;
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
      function : "!(A^B)" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "B" ;
        cell_rise (delay_8x7_5) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
          values ( \
            "0.0753299, 0.0938831, 0.110396, 0.179661, 0.251306, 0.570643, 0.902081", \
            "0.102731, 0.121323, 0.137947, 0.207575, 0.279333, 0.598639, 0.931468", \
            "0.124721, 0.143792, 0.16068, 0.230617, 0.302448, 0.621734, 0.954766", \
            "0.148916, 0.170078, 0.187524, 0.257909, 0.32984, 0.649077, 0.982372", \
            "0.170644, 0.19465, 0.213455, 0.285058, 0.357059, 0.676131, 1.00924", \
            "0.19546, 0.221478, 0.241284, 0.313847, 0.386102, 0.705585, 1.03858", \
            "0.263875, 0.296138, 0.319596, 0.396561, 0.469427, 0.790492, 1.1233", \
            "0.311517, 0.3484, 0.375189, 0.457619, 0.531473, 0.853844, 1.18788" ) ;
        }
        rise_transition (delay_8x7_5) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
          values ( \
            "0.0214714, 0.0412706, 0.062631, 0.160963, 0.264789, 0.728178, 1.21207", \
            "0.0220535, 0.0416647, 0.0628601, 0.161058, 0.264877, 0.728315, 1.21219", \
            "0.0239445, 0.0428633, 0.0636841, 0.161285, 0.264948, 0.728337, 1.21221", \
            "0.0298122, 0.0469314, 0.0664329, 0.162085, 0.265392, 0.728382, 1.21225", \
            "0.0350827, 0.0529036, 0.0715409, 0.164261, 0.266607, 0.728676, 1.21233", \
            "0.0395271, 0.0576077, 0.0757105, 0.166491, 0.268198, 0.729618, 1.21275", \
            "0.0540982, 0.0736086, 0.0905946, 0.174241, 0.273055, 0.733237, 1.21597", \
            "0.0655305, 0.0870821, 0.104425, 0.183368, 0.278953, 0.736776, 1.2193" ) ;
        }
        cell_fall (delay_8x7_5) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
          values ( \
            "0.0741127, 0.098933, 0.12269, 0.225032, 0.330889, 0.802904, 1.29249", \
            "0.105245, 0.12991, 0.153656, 0.256365, 0.362506, 0.833961, 1.32492", \
            "0.129827, 0.154607, 0.178414, 0.281221, 0.387424, 0.858858, 1.35038", \
            "0.156904, 0.182727, 0.206554, 0.309246, 0.415437, 0.88687, 1.37891", \
            "0.180611, 0.208882, 0.233264, 0.33594, 0.442211, 0.913202, 1.40512", \
            "0.206719, 0.236536, 0.26143, 0.364229, 0.470544, 0.941683, 1.4333", \
            "0.277565, 0.312086, 0.338869, 0.442146, 0.548102, 1.02098, 1.51268", \
            "0.323328, 0.361729, 0.390695, 0.495495, 0.601461, 1.07373, 1.56832" ) ;
        }
        fall_transition (delay_8x7_5) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
          values ( \
            "0.0244292, 0.0525265, 0.0824073, 0.216992, 0.357782, 0.985262, 1.64042", \
            "0.0250833, 0.0528567, 0.0825979, 0.217023, 0.357796, 0.985267, 1.64037", \
            "0.0268272, 0.053707, 0.0830444, 0.217132, 0.357844, 0.985285, 1.64038", \
            "0.0322061, 0.0565216, 0.0846498, 0.21761, 0.358092, 0.985314, 1.6404", \
            "0.0382397, 0.0617809, 0.0883346, 0.218742, 0.358768, 0.985465, 1.64044", \
            "0.0424231, 0.0656762, 0.091407, 0.220229, 0.35992, 0.985928, 1.64062", \
            "0.0551871, 0.0779695, 0.101209, 0.223989, 0.362653, 0.988374, 1.64257", \
            "0.0655157, 0.089128, 0.111216, 0.228394, 0.36521, 0.99064, 1.64576" ) ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        when : "!B" ;
        cell_rise (delay_9x10_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0590593, 0.071429, 0.0914607, 0.124237, 0.178368, 0.268059, 0.417274, 0.665821, 1.08072, 1.77495", \
            "0.0842754, 0.0971844, 0.117664, 0.150773, 0.205101, 0.29509, 0.444674, 0.694027, 1.11009, 1.80139", \
            "0.102615, 0.11751, 0.139673, 0.17399, 0.228925, 0.319138, 0.468956, 0.718347, 1.13392, 1.82855", \
            "0.12002, 0.140759, 0.168749, 0.20739, 0.265173, 0.356712, 0.506913, 0.7565, 1.17241, 1.86616", \
            "0.135712, 0.160428, 0.197729, 0.249418, 0.316732, 0.4137, 0.566399, 0.816756, 1.23311, 1.92761", \
            "0.153566, 0.181738, 0.224422, 0.288577, 0.379484, 0.494594, 0.657205, 0.911646, 1.32921, 2.02442", \
            "0.174398, 0.207145, 0.255898, 0.328622, 0.436986, 0.591584, 0.785508, 1.05644, 1.48096, 2.17751", \
            "0.199183, 0.23796, 0.29474, 0.377742, 0.500005, 0.681453, 0.940046, 1.26244, 1.71147, 2.41816", \
            "0.229752, 0.275775, 0.342825, 0.439373, 0.578724, 0.782548, 1.08381, 1.51153, 2.04329, 2.78897" ) ;
        }
        rise_transition (delay_9x10_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0421536, 0.0583298, 0.0852979, 0.130267, 0.205262, 0.330345, 0.539024, 0.887203, 1.46831, 2.43822", \
            "0.0457795, 0.0609648, 0.0869081, 0.131003, 0.205487, 0.330372, 0.539026, 0.887218, 1.46833, 2.43821", \
            "0.057628, 0.0710018, 0.0940508, 0.135347, 0.207521, 0.331027, 0.53913, 0.88722, 1.46833, 2.4382", \
            "0.0759963, 0.0919052, 0.114987, 0.151602, 0.216962, 0.335337, 0.540471, 0.887412, 1.46831, 2.43819", \
            "0.0918651, 0.11532, 0.146392, 0.186933, 0.247575, 0.352989, 0.54826, 0.889842, 1.46869, 2.43818", \
            "0.109303, 0.135626, 0.176658, 0.233779, 0.304156, 0.40548, 0.578878, 0.902582, 1.47255, 2.43876", \
            "0.135342, 0.163225, 0.207294, 0.276489, 0.375733, 0.495559, 0.664222, 0.951663, 1.49263, 2.44454", \
            "0.173295, 0.203718, 0.250793, 0.324363, 0.439849, 0.607371, 0.807956, 1.08819, 1.56968, 2.475", \
            "0.223884, 0.259409, 0.312225, 0.392006, 0.515248, 0.707874, 0.986615, 1.31835, 1.78521, 2.59313" ) ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : non_unate ;
        timing_type : combinational ;
        cell_rise (delay_9x10_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0753299, 0.0822805, 0.0938831, 0.124237, 0.178368, 0.268059, 0.417274, 0.665821, 1.08072, 1.77495", \
            "0.102731, 0.109696, 0.121323, 0.150773, 0.205101, 0.29509, 0.444674, 0.694027, 1.11009, 1.80139", \
            "0.124721, 0.131865, 0.143792, 0.17399, 0.228925, 0.319138, 0.468956, 0.718347, 1.13392, 1.82855", \
            "0.148916, 0.156844, 0.170078, 0.20739, 0.265173, 0.356712, 0.506913, 0.7565, 1.17241, 1.86616", \
            "0.170644, 0.179637, 0.197729, 0.249418, 0.316732, 0.4137, 0.566399, 0.816756, 1.23311, 1.92761", \
            "0.19546, 0.205207, 0.224422, 0.288577, 0.379484, 0.494594, 0.657205, 0.911646, 1.32921, 2.02442", \
            "0.22186, 0.23251, 0.255898, 0.328622, 0.436986, 0.591584, 0.785508, 1.05644, 1.48096, 2.17751", \
            "0.263875, 0.275962, 0.296138, 0.377742, 0.500005, 0.681453, 0.940046, 1.26244, 1.71147, 2.41816", \
            "0.311517, 0.325334, 0.3484, 0.439373, 0.578724, 0.782548, 1.08381, 1.51153, 2.04329, 2.78897" ) ;
        }
        rise_transition (delay_9x10_2) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0421536, 0.0583298, 0.0852979, 0.130267, 0.205262, 0.330345, 0.539024, 0.887203, 1.46831, 2.43822", \
            "0.0457795, 0.0609648, 0.0869081, 0.131003, 0.205487, 0.330372, 0.539026, 0.887218, 1.46833, 2.43821", \
            "0.057628, 0.0710018, 0.0940508, 0.135347, 0.207521, 0.331027, 0.53913, 0.88722, 1.46833, 2.4382", \
            "0.0759963, 0.0919052, 0.114987, 0.151602, 0.216962, 0.335337, 0.540471, 0.887412, 1.46831, 2.43819", \
            "0.0918651, 0.11532, 0.146392, 0.186933, 0.247575, 0.352989, 0.54826, 0.889842, 1.46869, 2.43818", \
            "0.109303, 0.135626, 0.176658, 0.233779, 0.304156, 0.40548, 0.578878, 0.902582, 1.47255, 2.43876", \
            "0.135342, 0.163225, 0.207294, 0.276489, 0.375733, 0.495559, 0.664222, 0.951663, 1.49263, 2.44454", \
            "0.173295, 0.203718, 0.250793, 0.324363, 0.439849, 0.607371, 0.807956, 1.08819, 1.56968, 2.475", \
            "0.223884, 0.259409, 0.312225, 0.392006, 0.515248, 0.707874, 0.986615, 1.31835, 1.78521, 2.59313" ) ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "A" ;
        cell_rise (delay_9x7_6) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
          values ( \
            "0.0693277, 0.0876445, 0.103842, 0.172387, 0.243768, 0.562885, 0.894551", \
            "0.0973542, 0.115757, 0.132247, 0.201424, 0.27292, 0.59188, 0.92458", \
            "0.119537, 0.13858, 0.15534, 0.224931, 0.296504, 0.615399, 0.948333", \
            "0.142543, 0.163879, 0.181131, 0.251044, 0.32275, 0.641511, 0.974665", \
            "0.163412, 0.187493, 0.205795, 0.276247, 0.348127, 0.666726, 0.999651", \
            "0.188134, 0.214283, 0.233581, 0.304669, 0.376389, 0.695492, 1.02832", \
            "0.219243, 0.248006, 0.26873, 0.340935, 0.412756, 0.732286, 1.06508", \
            "0.257966, 0.290301, 0.313304, 0.388003, 0.460091, 0.780305, 1.11322", \
            "0.305257, 0.342218, 0.368623, 0.448535, 0.521205, 0.842754, 1.17655" ) ;
        }
        rise_transition (delay_9x7_6) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
          values ( \
            "0.0214937, 0.0413822, 0.0627576, 0.161042, 0.264877, 0.728338, 1.21224", \
            "0.0226585, 0.0420463, 0.0631184, 0.161097, 0.264896, 0.728351, 1.21226", \
            "0.0256065, 0.0436698, 0.0641909, 0.161423, 0.265023, 0.728337, 1.21226", \
            "0.0330567, 0.0485767, 0.0673506, 0.162431, 0.265582, 0.7284, 1.21224", \
            "0.0388468, 0.0548815, 0.0723006, 0.164393, 0.266883, 0.72885, 1.21234", \
            "0.0437543, 0.0601036, 0.0768517, 0.166266, 0.268099, 0.730091, 1.21299", \
            "0.0502148, 0.0670875, 0.082942, 0.168986, 0.269715, 0.731282, 1.21448", \
            "0.0593639, 0.0773219, 0.0926682, 0.173878, 0.272798, 0.73306, 1.2161", \
            "0.0720636, 0.0919393, 0.107734, 0.183137, 0.278645, 0.737108, 1.21931" ) ;
        }
        cell_fall (delay_8x7_5) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
          values ( \
            "0.0748443, 0.0970855, 0.119397, 0.21926, 0.324444, 0.795253, 1.28458", \
            "0.103369, 0.126558, 0.149448, 0.249994, 0.355134, 0.825201, 1.31591", \
            "0.124599, 0.148396, 0.171522, 0.272397, 0.377582, 0.847476, 1.3385", \
            "0.145852, 0.171142, 0.194576, 0.295465, 0.400538, 0.87029, 1.36184", \
            "0.165368, 0.192372, 0.216383, 0.318042, 0.422942, 0.892175, 1.3834", \
            "0.188322, 0.216822, 0.24135, 0.343363, 0.448887, 0.917878, 1.4087", \
            "0.250011, 0.283908, 0.310674, 0.414008, 0.519965, 0.991158, 1.48222", \
            "0.288413, 0.326932, 0.356336, 0.462113, 0.568348, 1.0401, 1.53485" ) ;
        }
        fall_transition (delay_8x7_5) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
          values ( \
            "0.0310157, 0.0599679, 0.0901388, 0.225151, 0.366147, 0.994043, 1.64935", \
            "0.0316292, 0.0601606, 0.0901924, 0.225148, 0.36615, 0.994035, 1.64933", \
            "0.0324196, 0.0602582, 0.090068, 0.225011, 0.366111, 0.994025, 1.64934", \
            "0.0352979, 0.0613574, 0.0901179, 0.22442, 0.365754, 0.994021, 1.64933", \
            "0.0386934, 0.0639345, 0.0914678, 0.2235, 0.364542, 0.993789, 1.64927", \
            "0.042462, 0.0671726, 0.0936861, 0.223737, 0.364049, 0.992772, 1.64897", \
            "0.0559378, 0.0801902, 0.104058, 0.227367, 0.36589, 0.992535, 1.64766", \
            "0.0672865, 0.0927747, 0.115648, 0.232787, 0.369518, 0.994269, 1.65028" ) ;
        }
      }
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0054112 ;
      rise_capacitance : 0.00546867 ;
      fall_capacitance : 0.00535373 ;
      max_transition : 2.5074 ;
    }
    pin (B) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0049474 ;
      rise_capacitance : 0.00492037 ;
      fall_capacitance : 0.00497443 ;
      max_transition : 2.5074 ;
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 2.4 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_10x8_7) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.011254, 0.025857, 0.056552, 0.12107, 0.25668, 1.1408, 2.4") ;
          values ( \
            "0.0473601, 0.0532604, 0.0597947, 0.0716275, 0.0946439, 0.141744, 0.44628, 0.879435", \
            "0.0791386, 0.0852954, 0.0919227, 0.103716, 0.126712, 0.173865, 0.478429, 0.911009", \
            "0.102267, 0.109383, 0.11659, 0.12872, 0.151659, 0.198745, 0.503249, 0.936195", \
            "0.123915, 0.133284, 0.14256, 0.156482, 0.179888, 0.226603, 0.530687, 0.963866", \
            "0.134053, 0.144011, 0.154161, 0.169458, 0.193803, 0.240539, 0.544178, 0.977074", \
            "0.145076, 0.155447, 0.166132, 0.182291, 0.2076, 0.254514, 0.557776, 0.990619", \
            "0.171105, 0.18221, 0.193899, 0.211587, 0.238405, 0.285859, 0.589448, 1.02146", \
            "0.20394, 0.215844, 0.228685, 0.24823, 0.277131, 0.325388, 0.629304, 1.06116", \
            "0.24499, 0.257742, 0.271982, 0.294019, 0.326118, 0.376297, 0.679976, 1.1124", \
            "0.295522, 0.309159, 0.324999, 0.350171, 0.387002, 0.441328, 0.746136, 1.17951" ) ;
        }
        rise_transition (delay_10x8_7) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.011254, 0.025857, 0.056552, 0.12107, 0.25668, 1.1408, 2.4") ;
          values ( \
            "0.0113882, 0.0159983, 0.0225697, 0.0369784, 0.0684995, 0.135962, 0.57753, 1.20652", \
            "0.0133331, 0.0175999, 0.0237609, 0.0376468, 0.0687637, 0.136018, 0.577526, 1.20653", \
            "0.0181317, 0.0217989, 0.0270604, 0.0396275, 0.0695851, 0.13625, 0.57753, 1.20654", \
            "0.0269771, 0.0312352, 0.0360698, 0.0462806, 0.0728293, 0.137341, 0.577613, 1.20654", \
            "0.0296742, 0.0346371, 0.0403312, 0.0508341, 0.0759427, 0.138578, 0.57773, 1.20653", \
            "0.0320649, 0.0372381, 0.0433349, 0.0542964, 0.0789585, 0.140277, 0.578035, 1.2066", \
            "0.0374092, 0.0427804, 0.0492797, 0.06052, 0.0842011, 0.14361, 0.579328, 1.20698", \
            "0.0446995, 0.0501174, 0.0569752, 0.0685716, 0.0910445, 0.147576, 0.581179, 1.20838", \
            "0.055123, 0.060536, 0.0678365, 0.0801122, 0.101866, 0.154228, 0.58368, 1.21047", \
            "0.0698172, 0.0751409, 0.0828841, 0.0964373, 0.118602, 0.166606, 0.587614, 1.21416" ) ;
        }
        cell_fall (delay_10x7_8) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.011254, 0.025857, 0.12107, 0.25668, 1.1408, 2.4") ;
          values ( \
            "0.0546344, 0.060767, 0.0672889, 0.0978253, 0.13595, 0.378527, 0.723439", \
            "0.0856661, 0.0919247, 0.0985184, 0.129294, 0.167509, 0.410357, 0.755168", \
            "0.109073, 0.115953, 0.122993, 0.154491, 0.192798, 0.43565, 0.780551", \
            "0.13192, 0.140565, 0.149171, 0.183124, 0.221662, 0.464184, 0.808951", \
            "0.141769, 0.151062, 0.160542, 0.196851, 0.235863, 0.478095, 0.822687", \
            "0.152154, 0.161804, 0.171759, 0.209828, 0.249541, 0.491681, 0.836029", \
            "0.176103, 0.186382, 0.197172, 0.237856, 0.278479, 0.521649, 0.865459", \
            "0.205517, 0.216495, 0.228253, 0.272214, 0.314054, 0.557325, 0.902162", \
            "0.240909, 0.252688, 0.265668, 0.314433, 0.358426, 0.602455, 0.947353", \
            "0.282047, 0.294722, 0.30917, 0.364708, 0.412648, 0.659133, 1.00515" ) ;
        }
        fall_transition (delay_10x7_8) {
          index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.29234, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.011254, 0.025857, 0.12107, 0.25668, 1.1408, 2.4") ;
          values ( \
            "0.0127513, 0.0167994, 0.022052, 0.0555378, 0.104739, 0.432159, 0.899273", \
            "0.0141984, 0.0180868, 0.0231544, 0.0559858, 0.104897, 0.432159, 0.899301", \
            "0.0181252, 0.0215983, 0.0261469, 0.0573405, 0.105497, 0.432179, 0.899299", \
            "0.0272462, 0.0306427, 0.0345598, 0.0617299, 0.107643, 0.432401, 0.899323", \
            "0.0304965, 0.0345819, 0.0391673, 0.0656632, 0.109894, 0.432674, 0.899352", \
            "0.0329408, 0.0372513, 0.042223, 0.0692742, 0.11261, 0.433408, 0.899548", \
            "0.0381614, 0.0426044, 0.0478721, 0.0747106, 0.116824, 0.435549, 0.900509", \
            "0.0452124, 0.0496644, 0.0551794, 0.0814647, 0.121598, 0.437974, 0.902737", \
            "0.0553565, 0.0598342, 0.0656434, 0.0917971, 0.129286, 0.44055, 0.905479", \
            "0.0697066, 0.07411, 0.0802794, 0.10758, 0.142472, 0.445576, 0.909441" ) ;
        }
      }
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00881238 ;
      rise_capacitance : 0.00911617 ;
      fall_capacitance : 0.00850859 ;
      max_transition : 2.5074 ;
    }
  }
}

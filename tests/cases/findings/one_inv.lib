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
  lu_table_template (delay_10x9_8) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
  }
  lu_table_template (delay_9x10_7) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
  }
  lu_table_template (delay_9x7_9) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.00636, 0.011956, 0.03689, 0.06292, 0.17891, 0.3") ;
  }
  lu_table_template (delay_9x8_10) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.011254, 0.025857, 0.056552, 0.12107, 0.25668, 1.1408, 2.4") ;
  }
  lu_table_template (delay_9x8_11) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.011254, 0.025857, 0.12107, 0.25668, 0.54171, 1.1408, 2.4") ;
  }
  lu_table_template (delay_9x8_2) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.007745, 0.015564, 0.029655, 0.055052, 0.10083, 0.33201, 0.6") ;
  }
  lu_table_template (delay_9x8_5) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.17891, 0.3") ;
  }
  lu_table_template (delay_9x9_6) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
    index_2 ("0.001, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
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
            "0.019406, 0.0254017, 0.0350846, 0.0508571, 0.0768251, 0.119903, 0.191603, 0.311126, 0.510496, 0.84401", \
            "0.0277073, 0.0350333, 0.0445958, 0.0603781, 0.0864293, 0.129609, 0.201438, 0.321092, 0.520651, 0.853604", \
            "0.0360367, 0.0467691, 0.0596922, 0.0759305, 0.101958, 0.145168, 0.21706, 0.336833, 0.536534, 0.869632", \
            "0.0448697, 0.0597112, 0.0777022, 0.0995956, 0.127, 0.170196, 0.242052, 0.361873, 0.561671, 0.89494", \
            "0.0543584, 0.0740314, 0.0983195, 0.128091, 0.16452, 0.210247, 0.282107, 0.401855, 0.601657, 0.93504", \
            "0.0645569, 0.0898493, 0.121672, 0.161346, 0.210238, 0.270278, 0.346071, 0.465781, 0.66545, 0.998829", \
            "0.0753152, 0.107202, 0.147887, 0.199536, 0.26423, 0.344191, 0.442543, 0.567753, 0.767429, 1.10053", \
            "0.0861246, 0.125811, 0.176997, 0.242852, 0.326776, 0.432154, 0.562558, 0.723162, 0.929968, 1.26299", \
            "0.0959752, 0.144901, 0.208575, 0.291318, 0.39823, 0.53473, 0.706217, 0.918488, 1.18013, 1.52182", \
            "0.103204, 0.162886, 0.241403, 0.344295, 0.478605, 0.652466, 0.874551, 1.15345, 1.49867, 1.92448" ) ;
        }
        rise_transition (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.0109591, 0.0187518, 0.0321408, 0.0545079, 0.0918285, 0.154145, 0.25817, 0.431805, 0.721705, 1.20561", \
            "0.0164546, 0.0216664, 0.0329235, 0.0545286, 0.0918483, 0.154158, 0.258173, 0.43181, 0.721707, 1.20562", \
            "0.0244943, 0.0310495, 0.0396511, 0.0574886, 0.0920221, 0.154197, 0.25819, 0.431823, 0.721707, 1.20562", \
            "0.0345638, 0.0435588, 0.0545383, 0.0691593, 0.0982884, 0.155055, 0.258183, 0.431862, 0.721722, 1.20563", \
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
            "0.0180533, 0.0229154, 0.0306552, 0.0432, 0.0638522, 0.0981296, 0.155203, 0.250359, 0.409102, 0.673952", \
            "0.0263445, 0.0327655, 0.040674, 0.0532782, 0.0740052, 0.108367, 0.165524, 0.260778, 0.419652, 0.684706", \
            "0.0351501, 0.0445837, 0.0558876, 0.0696287, 0.0903741, 0.124761, 0.18196, 0.277268, 0.436253, 0.701433", \
            "0.0449901, 0.0581929, 0.0740801, 0.0932809, 0.116687, 0.151052, 0.208223, 0.303549, 0.462563, 0.727894", \
            "0.0561655, 0.0739605, 0.0956613, 0.122015, 0.154021, 0.193159, 0.250282, 0.345521, 0.504478, 0.769814", \
            "0.0690312, 0.0923143, 0.12117, 0.156688, 0.200018, 0.252793, 0.317511, 0.412627, 0.571434, 0.836654", \
            "0.0839346, 0.113764, 0.151265, 0.198147, 0.256104, 0.326978, 0.413443, 0.519796, 0.678398, 0.943283", \
            "0.101242, 0.138873, 0.186763, 0.247465, 0.323666, 0.418063, 0.533636, 0.674799, 0.849135, 1.11368", \
            "0.121292, 0.168187, 0.228562, 0.305954, 0.404466, 0.528338, 0.681882, 0.869929, 1.09986, 1.38545", \
            "0.144565, 0.202316, 0.277562, 0.375075, 0.500628, 0.660682, 0.862075, 1.11156, 1.41724, 1.79093" ) ;
        }
        fall_transition (delay_10x10_1) {
          index_1 ("0.0186, 0.041429, 0.07776, 0.13558, 0.22759, 0.37403, 0.60706, 0.97791, 1.5681, 2.5074") ;
          index_2 ("0.001, 0.003008, 0.00636, 0.011956, 0.021297, 0.03689, 0.06292, 0.10637, 0.17891, 0.3") ;
          values ( \
            "0.00819225, 0.013825, 0.0237744, 0.0403871, 0.0681061, 0.114382, 0.191644, 0.320609, 0.535912, 0.89533", \
            "0.0132292, 0.0169618, 0.0248679, 0.040401, 0.0681338, 0.114387, 0.191649, 0.320605, 0.535916, 0.895311", \
            "0.0204187, 0.0255499, 0.0319086, 0.0441184, 0.0687762, 0.114413, 0.191678, 0.320626, 0.53592, 0.895332", \
            "0.029924, 0.037114, 0.0456873, 0.0564351, 0.0760417, 0.116294, 0.191736, 0.320648, 0.535951, 0.89533", \
            "0.0423997, 0.0524652, 0.0642507, 0.078435, 0.0962596, 0.12872, 0.195356, 0.320692, 0.536044, 0.895352", \
            "0.0589907, 0.072778, 0.0890342, 0.108268, 0.131549, 0.160998, 0.215409, 0.326593, 0.536139, 0.895379", \
            "0.0814932, 0.0999361, 0.121997, 0.148274, 0.179594, 0.217673, 0.266275, 0.358105, 0.544911, 0.895742", \
            "0.112659, 0.136812, 0.166181, 0.201692, 0.244226, 0.295076, 0.357201, 0.437312, 0.593269, 0.908056", \
            "0.156706, 0.187802, 0.226221, 0.273392, 0.330717, 0.399609, 0.482247, 0.583408, 0.716543, 0.981009", \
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
}

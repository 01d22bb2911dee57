library (probe_lib) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_operating_conditions : typical;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.0");
    index_2 ("0.001, 0.02, 0.1");
  }
  cell (probe_inv) {
    area : 5.4432;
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
      capacitance : 0.0045;
      rise_capacitance : 0.0050;
      rise_capacitance_range (0.0030, 0.0070);
      fall_capacitance : 0.0040;
      fall_capacitance_range (0.0020, 0.0060);
    }
    pin (Y) {
      direction : output;
      function : "!A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x3) {
          values ("0.0206, 0.1120, 0.4210", \
                  "0.0512, 0.1530, 0.4690", \
                  "0.1090, 0.2610, 0.6240");
        }
        rise_transition (delay_3x3) {
          values ("0.0126, 0.0910, 0.4080", \
                  "0.0610, 0.1230, 0.4190", \
                  "0.2010, 0.2620, 0.5180");
        }
        cell_fall (delay_3x3) {
          values ("0.0199, 0.0905, 0.3420", \
                  "0.0487, 0.1310, 0.3880", \
                  "0.1180, 0.2390, 0.5170");
        }
        fall_transition (delay_3x3) {
          values ("0.0101, 0.0712, 0.3190", \
                  "0.0502, 0.1010, 0.3310", \
                  "0.1790, 0.2210, 0.4230");
        }
      }
    }
  }
}

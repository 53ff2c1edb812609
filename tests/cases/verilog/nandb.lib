/* tallycheck__case, written by tallycheck test tables; do not edit */
library ("tallycheck__case") {
  delay_model : "table_lookup" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  leakage_power_unit : "1nW" ;
  pulling_resistance_unit : "1kohm" ;
  capacitive_load_unit (1, "pf") ;
  default_operating_conditions : "tt_025C_1v80" ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.8 ;
  in_place_swap_mode : "match_footprint" ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  default_max_transition : 0.64 ;
  voltage_map ("VPWR", 1.8) ;
  voltage_map ("VGND", 0) ;
  voltage_map ("VPB", 1.8) ;
  voltage_map ("VNB", 0) ;
  operating_conditions ("tt_025C_1v80") {
    process : 1 ;
    voltage : 1.8 ;
    temperature : 25 ;
    tree_type : "balanced_tree" ;
  }
  lu_table_template ("delay_7_7") {
    variable_1 : "input_net_transition" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
  }
  power_lut_template ("energy_7_7") {
    variable_1 : "input_transition_time" ;
    variable_2 : "total_output_net_capacitance" ;
    index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
    index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
  }
  cell ("tc_nandb_1") {
    area : 5 ;
    cell_leakage_power : 0.5 ;
    leakage_power () {
      when : "!A&!B" ;
      value : 0.5 ;
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power" ;
      voltage_name : "VPWR" ;
      related_bias_pin : "VPB" ;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground" ;
      voltage_name : "VGND" ;
      related_bias_pin : "VNB" ;
    }
    pg_pin ("VPB") {
      pg_type : "nwell" ;
      voltage_name : "VPB" ;
      physical_connection : "device_layer" ;
    }
    pg_pin ("VNB") {
      pg_type : "pwell" ;
      voltage_name : "VNB" ;
      physical_connection : "device_layer" ;
    }
    pin ("A") {
      direction : "input" ;
      capacitance : 0.002 ;
      rise_capacitance : 0.002 ;
      fall_capacitance : 0.002 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("B") {
      direction : "input" ;
      capacitance : 0.002 ;
      rise_capacitance : 0.002 ;
      fall_capacitance : 0.002 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
    }
    pin ("Y") {
      direction : "output" ;
      function : "!(A&B')" ;
      max_capacitance : 0.064 ;
      related_power_pin : "VPWR" ;
      related_ground_pin : "VGND" ;
      internal_power () {
        related_pin : "A" ;
        when : "!B" ;
        rise_power ("energy_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001") ;
        }
        fall_power ("energy_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001") ;
        }
      }
      internal_power () {
        related_pin : "B" ;
        rise_power ("energy_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001") ;
        }
        fall_power ("energy_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001", \
"0.001, 0.001, 0.001, 0.001, 0.001, 0.001, 0.001") ;
        }
      }
      timing () {
        related_pin : "A" ;
        timing_sense : "negative_unate" ;
        timing_type : "combinational" ;
        when : "!B" ;
        sdf_cond : "!B" ;
        cell_rise ("delay_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("0.1107, 0.1207, 0.1307, 0.1407, 0.1507, 0.1607, 0.1707", \
"0.2107, 0.2207, 0.2307, 0.2407, 0.2507, 0.2607, 0.2707", \
"0.3107, 0.3207, 0.3307, 0.3407, 0.3507, 0.3607, 0.3707", \
"0.4107, 0.4207, 0.4307, 0.4407, 0.4507, 0.4607, 0.4707", \
"0.5107, 0.5207, 0.5307, 0.5407, 0.5507, 0.5607, 0.5707", \
"0.6107, 0.6207, 0.6307, 0.6407, 0.6507, 0.6607, 0.6707", \
"0.7107, 0.7207, 0.7307, 0.7407, 0.7507, 0.7607, 0.7707") ;
        }
        cell_fall ("delay_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("0.1152, 0.1252, 0.1352, 0.1452, 0.1552, 0.1652, 0.1752", \
"0.2152, 0.2252, 0.2352, 0.2452, 0.2552, 0.2652, 0.2752", \
"0.3152, 0.3252, 0.3352, 0.3452, 0.3552, 0.3652, 0.3752", \
"0.4152, 0.4252, 0.4352, 0.4452, 0.4552, 0.4652, 0.4752", \
"0.5152, 0.5252, 0.5352, 0.5452, 0.5552, 0.5652, 0.5752", \
"0.6152, 0.6252, 0.6352, 0.6452, 0.6552, 0.6652, 0.6752", \
"0.7152, 0.7252, 0.7352, 0.7452, 0.7552, 0.7652, 0.7752") ;
        }
        rise_transition ("delay_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("9.11, 9.12, 9.13, 9.14, 9.15, 9.16, 9.17", \
"9.21, 9.22, 9.23, 9.24, 9.25, 9.26, 9.27", \
"9.31, 9.32, 9.33, 9.34, 9.35, 9.36, 9.37", \
"9.41, 9.42, 9.43, 9.44, 9.45, 9.46, 9.47", \
"9.51, 9.52, 9.53, 9.54, 9.55, 9.56, 9.57", \
"9.61, 9.62, 9.63, 9.64, 9.65, 9.66, 9.67", \
"9.71, 9.72, 9.73, 9.74, 9.75, 9.76, 9.77") ;
        }
        fall_transition ("delay_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("8.11, 8.12, 8.13, 8.14, 8.15, 8.16, 8.17", \
"8.21, 8.22, 8.23, 8.24, 8.25, 8.26, 8.27", \
"8.31, 8.32, 8.33, 8.34, 8.35, 8.36, 8.37", \
"8.41, 8.42, 8.43, 8.44, 8.45, 8.46, 8.47", \
"8.51, 8.52, 8.53, 8.54, 8.55, 8.56, 8.57", \
"8.61, 8.62, 8.63, 8.64, 8.65, 8.66, 8.67", \
"8.71, 8.72, 8.73, 8.74, 8.75, 8.76, 8.77") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : "positive_unate" ;
        timing_type : "combinational" ;
        cell_rise ("delay_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("1.111, 1.121, 1.131, 1.141, 1.151, 1.161, 1.171", \
"1.211, 1.221, 1.231, 1.241, 1.251, 1.261, 1.271", \
"1.311, 1.321, 1.331, 1.341, 1.351, 1.361, 1.371", \
"1.411, 1.421, 1.431, 1.441, 1.451, 1.461, 1.471", \
"1.511, 1.521, 1.531, 1.541, 1.551, 1.561, 1.571", \
"1.611, 1.621, 1.631, 1.641, 1.651, 1.661, 1.671", \
"1.711, 1.721, 1.731, 1.741, 1.751, 1.761, 1.771") ;
        }
        cell_fall ("delay_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("2.1196, 2.1296, 2.1396, 2.1496, 2.1596, 2.1696, 2.1796", \
"2.2196, 2.2296, 2.2396, 2.2496, 2.2596, 2.2696, 2.2796", \
"2.3196, 2.3296, 2.3396, 2.3496, 2.3596, 2.3696, 2.3796", \
"2.4196, 2.4296, 2.4396, 2.4496, 2.4596, 2.4696, 2.4796", \
"2.5196, 2.5296, 2.5396, 2.5496, 2.5596, 2.5696, 2.5796", \
"2.6196, 2.6296, 2.6396, 2.6496, 2.6596, 2.6696, 2.6796", \
"2.7196, 2.7296, 2.7396, 2.7496, 2.7596, 2.7696, 2.7796") ;
        }
        rise_transition ("delay_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("9.11, 9.12, 9.13, 9.14, 9.15, 9.16, 9.17", \
"9.21, 9.22, 9.23, 9.24, 9.25, 9.26, 9.27", \
"9.31, 9.32, 9.33, 9.34, 9.35, 9.36, 9.37", \
"9.41, 9.42, 9.43, 9.44, 9.45, 9.46, 9.47", \
"9.51, 9.52, 9.53, 9.54, 9.55, 9.56, 9.57", \
"9.61, 9.62, 9.63, 9.64, 9.65, 9.66, 9.67", \
"9.71, 9.72, 9.73, 9.74, 9.75, 9.76, 9.77") ;
        }
        fall_transition ("delay_7_7") {
          index_1 ("0.01, 0.02, 0.04, 0.08, 0.16, 0.32, 0.64") ;
          index_2 ("0.001, 0.002, 0.004, 0.008, 0.016, 0.032, 0.064") ;
          values ("8.11, 8.12, 8.13, 8.14, 8.15, 8.16, 8.17", \
"8.21, 8.22, 8.23, 8.24, 8.25, 8.26, 8.27", \
"8.31, 8.32, 8.33, 8.34, 8.35, 8.36, 8.37", \
"8.41, 8.42, 8.43, 8.44, 8.45, 8.46, 8.47", \
"8.51, 8.52, 8.53, 8.54, 8.55, 8.56, 8.57", \
"8.61, 8.62, 8.63, 8.64, 8.65, 8.66, 8.67", \
"8.71, 8.72, 8.73, 8.74, 8.75, 8.76, 8.77") ;
        }
      }
    }
  }
}

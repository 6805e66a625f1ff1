/* node-bridge: cml2cmos_x1, corner slow (125 C, VDD 1.08 V, VCC 1.89 V).
   Written by nodebridge/liberty.py from ngspice runs of nodebridge/charz.py on the
   cell netlist.  Inputs A, AN: ECL levels of an ecl_buf_x1 (0.866 V / 1.188 V at this corner), driven
   differentially (A and AN ramp together in opposite directions); index_1 is the
   20-80 % time of each input's ramp, delays run from the A/AN crossing to Y at 50 %.
   The AN arc is the same differential event as the A arc: the same tables,
   negative unate.  Internal energy is written once, under the A arc.
   Corner: the spec's (spec/supply.toml), not the kit library's 25 C, so that the file
   describes the cell the project's benches judge (spec/timing.toml [liberty]). */
library (cml2cmos_x1_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VCC, 1.89);
  voltage_map (VSS, 0);
  operating_conditions (nodebridge_cml2cmos_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : nodebridge_cml2cmos_slow_1p08V_125C;
  lu_table_template (TIMING_DELAY_6x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
  }
  power_lut_template (POWER_6x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
  }
  cell (cml2cmos_x1) {
    area : 145.152;
    /* Awake, the current-mode front end (tail on VBN through the pmos mirror) draws
       a static current from VDD in both input states: it is written as the
       leakage_power of the awake states.  !SLEEP: standby, bias off (VBN at VSS).
       cell_leakage_power: the mean of the three states. */
    cell_leakage_power : 7.71804e+07;
    leakage_power () {
      value : 1.10823e+08;
      when : "A&!AN&SLEEP";
    }
    leakage_power () {
      value : 1.20717e+08;
      when : "!A&AN&SLEEP";
    }
    leakage_power () {
      value : 914.903;
      when : "!SLEEP";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pin (A) {
      direction : "input";
      related_power_pin : VCC;
      related_ground_pin : VSS;
      max_transition : 0.2;
      capacitance : 0.0421146;
      rise_capacitance : 0.0421141;
      fall_capacitance : 0.0421146;
    }
    pin (AN) {
      direction : "input";
      related_power_pin : VCC;
      related_ground_pin : VSS;
      max_transition : 0.2;
      capacitance : 0.0321758;
      rise_capacitance : 0.0321701;
      fall_capacitance : 0.0321758;
    }
    pin (VBN) {
      /* bias line of the tail (no timing arc) */
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.114078;
    }
    pin (SLEEP) {
      /* awake high; low: standby, Y low (no timing arc) */
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00207097;
    }
    pin (Y) {
      direction : "output";
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      min_capacitance : 0.001;
      max_capacitance : 0.02;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.18235, 0.189984, 0.209431, 0.236017, 0.280488", \
            "0.182653, 0.190281, 0.20972, 0.236305, 0.280772", \
            "0.183834, 0.191461, 0.210893, 0.237467, 0.281917", \
            "0.19028, 0.197895, 0.217297, 0.243821, 0.288202", \
            "0.20616, 0.213767, 0.233132, 0.259589, 0.303882", \
            "0.244762, 0.252409, 0.271859, 0.298403, 0.342791" \
          );
        }
        cell_fall (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.198069, 0.204654, 0.221407, 0.24432, 0.282936", \
            "0.198143, 0.204728, 0.221478, 0.24439, 0.283006", \
            "0.198378, 0.204963, 0.221712, 0.244621, 0.28323", \
            "0.199641, 0.206227, 0.22297, 0.245854, 0.284423", \
            "0.203665, 0.210246, 0.226951, 0.249766, 0.288253", \
            "0.217243, 0.22388, 0.240697, 0.263573, 0.302078" \
          );
        }
        rise_transition (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.0532788, 0.0585597, 0.0731789, 0.0960056, 0.140973", \
            "0.05325, 0.0585306, 0.0731544, 0.0959876, 0.140959", \
            "0.0532115, 0.0584881, 0.0731096, 0.0959516, 0.140931", \
            "0.0530868, 0.0583665, 0.0729964, 0.0958634, 0.140874", \
            "0.0530792, 0.0583675, 0.0730186, 0.0959235, 0.140946", \
            "0.0542765, 0.059587, 0.0742214, 0.0970202, 0.141815" \
          );
        }
        fall_transition (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.044582, 0.049056, 0.061404, 0.080869, 0.120008", \
            "0.044588, 0.049063, 0.061409, 0.080874, 0.120012", \
            "0.044603, 0.04908, 0.061421, 0.080889, 0.120022", \
            "0.044657, 0.049126, 0.061469, 0.080937, 0.120065", \
            "0.044816, 0.049297, 0.061642, 0.081115, 0.120194", \
            "0.047222, 0.05154, 0.063532, 0.082536, 0.121023" \
          );
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.18235, 0.189984, 0.209431, 0.236017, 0.280488", \
            "0.182653, 0.190281, 0.20972, 0.236305, 0.280772", \
            "0.183834, 0.191461, 0.210893, 0.237467, 0.281917", \
            "0.19028, 0.197895, 0.217297, 0.243821, 0.288202", \
            "0.20616, 0.213767, 0.233132, 0.259589, 0.303882", \
            "0.244762, 0.252409, 0.271859, 0.298403, 0.342791" \
          );
        }
        cell_fall (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.198069, 0.204654, 0.221407, 0.24432, 0.282936", \
            "0.198143, 0.204728, 0.221478, 0.24439, 0.283006", \
            "0.198378, 0.204963, 0.221712, 0.244621, 0.28323", \
            "0.199641, 0.206227, 0.22297, 0.245854, 0.284423", \
            "0.203665, 0.210246, 0.226951, 0.249766, 0.288253", \
            "0.217243, 0.22388, 0.240697, 0.263573, 0.302078" \
          );
        }
        rise_transition (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.0532788, 0.0585597, 0.0731789, 0.0960056, 0.140973", \
            "0.05325, 0.0585306, 0.0731544, 0.0959876, 0.140959", \
            "0.0532115, 0.0584881, 0.0731096, 0.0959516, 0.140931", \
            "0.0530868, 0.0583665, 0.0729964, 0.0958634, 0.140874", \
            "0.0530792, 0.0583675, 0.0730186, 0.0959235, 0.140946", \
            "0.0542765, 0.059587, 0.0742214, 0.0970202, 0.141815" \
          );
        }
        fall_transition (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.044582, 0.049056, 0.061404, 0.080869, 0.120008", \
            "0.044588, 0.049063, 0.061409, 0.080874, 0.120012", \
            "0.044603, 0.04908, 0.061421, 0.080889, 0.120022", \
            "0.044657, 0.049126, 0.061469, 0.080937, 0.120065", \
            "0.044816, 0.049297, 0.061642, 0.081115, 0.120194", \
            "0.047222, 0.05154, 0.063532, 0.082536, 0.121023" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.0114707, 0.0114748, 0.0114999, 0.0115475, 0.011614", \
            "0.0114014, 0.0114056, 0.0114292, 0.0114752, 0.0115394", \
            "0.0113378, 0.011342, 0.0113665, 0.011412, 0.0114753", \
            "0.0115182, 0.0115228, 0.0115475, 0.0115897, 0.0116458", \
            "0.0124777, 0.0124815, 0.0125017, 0.0125336, 0.0125734", \
            "0.0154059, 0.0154011, 0.0153997, 0.0154066, 0.0154185" \
          );
        }
        fall_power (POWER_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.0127119, 0.0127319, 0.0127947, 0.0128862, 0.0129991", \
            "0.0126382, 0.0126579, 0.0127205, 0.0128116, 0.0129241", \
            "0.0125433, 0.0125629, 0.0126251, 0.0127154, 0.0128263", \
            "0.0126008, 0.01262, 0.0126804, 0.0127658, 0.0128685", \
            "0.0133976, 0.0134142, 0.0134649, 0.013534, 0.0136176", \
            "0.0162004, 0.0162008, 0.0162159, 0.0162472, 0.0162978" \
          );
        }
      }
    }
  }
}

/* node-bridge: cml2cmos_x1, corner typical (27 C, VDD 1.2 V, VCC 2.1 V).
   Written by nodebridge/liberty.py from ngspice runs of nodebridge/charz.py on the
   cell netlist.  Inputs A, AN: ECL levels of an ecl_buf_x1 (1.003 V / 1.307 V at this corner), driven
   differentially (A and AN ramp together in opposite directions); index_1 is the
   20-80 % time of each input's ramp, delays run from the A/AN crossing to Y at 50 %.
   The AN arc is the same differential event as the A arc: the same tables,
   negative unate.  Internal energy is written once, under the A arc.
   Corner: the spec's (spec/supply.toml), not the kit library's 25 C, so that the file
   describes the cell the project's benches judge (spec/timing.toml [liberty]). */
library (cml2cmos_x1_typical) {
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
  nom_temperature : 27;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VCC, 2.1);
  voltage_map (VSS, 0);
  operating_conditions (nodebridge_cml2cmos_typ_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : nodebridge_cml2cmos_typ_1p20V_27C;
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
    cell_leakage_power : 1.92362e+08;
    leakage_power () {
      value : 2.95104e+08;
      when : "A&!AN&SLEEP";
    }
    leakage_power () {
      value : 2.81983e+08;
      when : "!A&AN&SLEEP";
    }
    leakage_power () {
      value : 142.479;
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
      capacitance : 0.0446909;
      rise_capacitance : 0.0446897;
      fall_capacitance : 0.0446909;
    }
    pin (AN) {
      direction : "input";
      related_power_pin : VCC;
      related_ground_pin : VSS;
      max_transition : 0.2;
      capacitance : 0.0354613;
      rise_capacitance : 0.0354553;
      fall_capacitance : 0.0354613;
    }
    pin (VBN) {
      /* bias line of the tail (no timing arc) */
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.122932;
    }
    pin (SLEEP) {
      /* awake high; low: standby, Y low (no timing arc) */
      direction : "input";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00208641;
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
            "0.0994896, 0.104543, 0.117621, 0.135814, 0.16678", \
            "0.100014, 0.105067, 0.118139, 0.136334, 0.167291", \
            "0.101667, 0.106716, 0.119775, 0.137946, 0.168885", \
            "0.109273, 0.114311, 0.127326, 0.145432, 0.176315", \
            "0.125183, 0.130236, 0.14328, 0.161426, 0.192355", \
            "0.15159, 0.157625, 0.172915, 0.193015, 0.22548" \
          );
        }
        cell_fall (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.131066, 0.135969, 0.148517, 0.165719, 0.194548", \
            "0.131121, 0.136021, 0.148568, 0.165768, 0.194593", \
            "0.131402, 0.136302, 0.148845, 0.166036, 0.194847", \
            "0.133774, 0.138671, 0.15118, 0.168315, 0.197054", \
            "0.142593, 0.147443, 0.159849, 0.17686, 0.205472", \
            "0.16519, 0.170677, 0.184132, 0.201786, 0.230672" \
          );
        }
        rise_transition (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.0350882, 0.0388722, 0.049417, 0.0660103, 0.0991066", \
            "0.0350733, 0.0388529, 0.0493954, 0.0659987, 0.0990925", \
            "0.0350632, 0.0388409, 0.0493798, 0.0659877, 0.0990864", \
            "0.0351172, 0.0389034, 0.0494794, 0.0660906, 0.0991663", \
            "0.0362303, 0.0400379, 0.0505658, 0.0670674, 0.0998806", \
            "0.0474491, 0.0511951, 0.061021, 0.0759605, 0.105956" \
          );
        }
        fall_transition (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.034097, 0.037592, 0.047092, 0.061731, 0.090559", \
            "0.034103, 0.037598, 0.047096, 0.061735, 0.090563", \
            "0.03412, 0.03761, 0.047105, 0.061739, 0.090573", \
            "0.03413, 0.037611, 0.047117, 0.06176, 0.090572", \
            "0.034285, 0.037801, 0.0473, 0.061915, 0.090631", \
            "0.042046, 0.045176, 0.053497, 0.066413, 0.092987" \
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
            "0.0994896, 0.104543, 0.117621, 0.135814, 0.16678", \
            "0.100014, 0.105067, 0.118139, 0.136334, 0.167291", \
            "0.101667, 0.106716, 0.119775, 0.137946, 0.168885", \
            "0.109273, 0.114311, 0.127326, 0.145432, 0.176315", \
            "0.125183, 0.130236, 0.14328, 0.161426, 0.192355", \
            "0.15159, 0.157625, 0.172915, 0.193015, 0.22548" \
          );
        }
        cell_fall (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.131066, 0.135969, 0.148517, 0.165719, 0.194548", \
            "0.131121, 0.136021, 0.148568, 0.165768, 0.194593", \
            "0.131402, 0.136302, 0.148845, 0.166036, 0.194847", \
            "0.133774, 0.138671, 0.15118, 0.168315, 0.197054", \
            "0.142593, 0.147443, 0.159849, 0.17686, 0.205472", \
            "0.16519, 0.170677, 0.184132, 0.201786, 0.230672" \
          );
        }
        rise_transition (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.0350882, 0.0388722, 0.049417, 0.0660103, 0.0991066", \
            "0.0350733, 0.0388529, 0.0493954, 0.0659987, 0.0990925", \
            "0.0350632, 0.0388409, 0.0493798, 0.0659877, 0.0990864", \
            "0.0351172, 0.0389034, 0.0494794, 0.0660906, 0.0991663", \
            "0.0362303, 0.0400379, 0.0505658, 0.0670674, 0.0998806", \
            "0.0474491, 0.0511951, 0.061021, 0.0759605, 0.105956" \
          );
        }
        fall_transition (TIMING_DELAY_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.034097, 0.037592, 0.047092, 0.061731, 0.090559", \
            "0.034103, 0.037598, 0.047096, 0.061735, 0.090563", \
            "0.03412, 0.03761, 0.047105, 0.061739, 0.090573", \
            "0.03413, 0.037611, 0.047117, 0.06176, 0.090572", \
            "0.034285, 0.037801, 0.0473, 0.061915, 0.090631", \
            "0.042046, 0.045176, 0.053497, 0.066413, 0.092987" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.00758797, 0.00757537, 0.00756877, 0.00758147, 0.00756457", \
            "0.00756555, 0.00755155, 0.00754175, 0.00755045, 0.00753175", \
            "0.00763119, 0.00761789, 0.00760979, 0.00761389, 0.00758959", \
            "0.00837133, 0.00835483, 0.00833423, 0.00831783, 0.00827303", \
            "0.0105403, 0.010507, 0.0104455, 0.0103834, 0.0102912", \
            "0.0161589, 0.0160881, 0.0159478, 0.0158032, 0.0156178" \
          );
        }
        fall_power (POWER_6x5) {
          index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
          index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
          values ( \
            "0.013342, 0.01334, 0.0133632, 0.0134205, 0.0134896", \
            "0.0132948, 0.0132926, 0.0133154, 0.0133721, 0.0134401", \
            "0.013316, 0.0133136, 0.0133358, 0.0133903, 0.0134549", \
            "0.0139601, 0.0139566, 0.013973, 0.0140144, 0.0140613", \
            "0.0160176, 0.0160042, 0.0159925, 0.0159986, 0.0160106", \
            "0.0216455, 0.0215973, 0.0215067, 0.0214298, 0.0213508" \
          );
        }
      }
    }
  }
}

/* cml2cmos_x1_typical.lib -- HAND-WRITTEN TEST INPUT for tests/test_sta.py.
   Made-up numbers, NOT a characterised view of cml2cmos_x1: every table is filled from
   the linear formula delay = d0 + ks*slew + R*load (fall = 0.92 x rise),
   transition = t0 + kt*slew + Rt*load (fall = 0.85 x rise), with
   d0=0.045 ns ks=0.2 R=4.0 kohm t0=0.02 ns kt=0.1 Rt=7.0 kohm.
   Units and thresholds follow the header of the kit's
   sg13g2_stdcell_typ_1p20V_25C.lib (ns, pF, uA, pW, kohm, V; delay 50 %,
   slew 20-80 %).  Indices: spec/timing.toml [liberty]. */
library (cml2cmos_x1_typical) {
  comment : "hand-written test input, made-up numbers";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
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
  voltage_map (VCC, 2.1);
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (cml2cmos_x1_typical) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : cml2cmos_x1_typical;
  lu_table_template (delay_6x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.005, 0.01, 0.02, 0.05, 0.1, 0.2");
    index_2 ("0.001, 0.002, 0.005, 0.01, 0.02");
  }
  cell (cml2cmos_x1) {
    area : 40.0;
    pg_pin (VCC) {
      voltage_name : VCC;
      pg_type : primary_power;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      capacitance : 0.012;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (AN) {
      direction : input;
      capacitance : 0.012;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (VBN) {
      direction : input;
      capacitance : 0.010;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.002;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 0.02;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_6x5) {
          values ( \
          "0.05000, 0.05400, 0.06600, 0.08600, 0.12600", \
          "0.05100, 0.05500, 0.06700, 0.08700, 0.12700", \
          "0.05300, 0.05700, 0.06900, 0.08900, 0.12900", \
          "0.05900, 0.06300, 0.07500, 0.09500, 0.13500", \
          "0.06900, 0.07300, 0.08500, 0.10500, 0.14500", \
          "0.08900, 0.09300, 0.10500, 0.12500, 0.16500" \
          );
        }
        rise_transition (delay_6x5) {
          values ( \
          "0.02750, 0.03450, 0.05550, 0.09050, 0.16050", \
          "0.02800, 0.03500, 0.05600, 0.09100, 0.16100", \
          "0.02900, 0.03600, 0.05700, 0.09200, 0.16200", \
          "0.03200, 0.03900, 0.06000, 0.09500, 0.16500", \
          "0.03700, 0.04400, 0.06500, 0.10000, 0.17000", \
          "0.04700, 0.05400, 0.07500, 0.11000, 0.18000" \
          );
        }
        cell_fall (delay_6x5) {
          values ( \
          "0.04600, 0.04968, 0.06072, 0.07912, 0.11592", \
          "0.04692, 0.05060, 0.06164, 0.08004, 0.11684", \
          "0.04876, 0.05244, 0.06348, 0.08188, 0.11868", \
          "0.05428, 0.05796, 0.06900, 0.08740, 0.12420", \
          "0.06348, 0.06716, 0.07820, 0.09660, 0.13340", \
          "0.08188, 0.08556, 0.09660, 0.11500, 0.15180" \
          );
        }
        fall_transition (delay_6x5) {
          values ( \
          "0.02337, 0.02933, 0.04718, 0.07693, 0.13642", \
          "0.02380, 0.02975, 0.04760, 0.07735, 0.13685", \
          "0.02465, 0.03060, 0.04845, 0.07820, 0.13770", \
          "0.02720, 0.03315, 0.05100, 0.08075, 0.14025", \
          "0.03145, 0.03740, 0.05525, 0.08500, 0.14450", \
          "0.03995, 0.04590, 0.06375, 0.09350, 0.15300" \
          );
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_6x5) {
          values ( \
          "0.05000, 0.05400, 0.06600, 0.08600, 0.12600", \
          "0.05100, 0.05500, 0.06700, 0.08700, 0.12700", \
          "0.05300, 0.05700, 0.06900, 0.08900, 0.12900", \
          "0.05900, 0.06300, 0.07500, 0.09500, 0.13500", \
          "0.06900, 0.07300, 0.08500, 0.10500, 0.14500", \
          "0.08900, 0.09300, 0.10500, 0.12500, 0.16500" \
          );
        }
        rise_transition (delay_6x5) {
          values ( \
          "0.02750, 0.03450, 0.05550, 0.09050, 0.16050", \
          "0.02800, 0.03500, 0.05600, 0.09100, 0.16100", \
          "0.02900, 0.03600, 0.05700, 0.09200, 0.16200", \
          "0.03200, 0.03900, 0.06000, 0.09500, 0.16500", \
          "0.03700, 0.04400, 0.06500, 0.10000, 0.17000", \
          "0.04700, 0.05400, 0.07500, 0.11000, 0.18000" \
          );
        }
        cell_fall (delay_6x5) {
          values ( \
          "0.04600, 0.04968, 0.06072, 0.07912, 0.11592", \
          "0.04692, 0.05060, 0.06164, 0.08004, 0.11684", \
          "0.04876, 0.05244, 0.06348, 0.08188, 0.11868", \
          "0.05428, 0.05796, 0.06900, 0.08740, 0.12420", \
          "0.06348, 0.06716, 0.07820, 0.09660, 0.13340", \
          "0.08188, 0.08556, 0.09660, 0.11500, 0.15180" \
          );
        }
        fall_transition (delay_6x5) {
          values ( \
          "0.02337, 0.02933, 0.04718, 0.07693, 0.13642", \
          "0.02380, 0.02975, 0.04760, 0.07735, 0.13685", \
          "0.02465, 0.03060, 0.04845, 0.07820, 0.13770", \
          "0.02720, 0.03315, 0.05100, 0.08075, 0.14025", \
          "0.03145, 0.03740, 0.05525, 0.08500, 0.14450", \
          "0.03995, 0.04590, 0.06375, 0.09350, 0.15300" \
          );
        }
      }
    }
  }
}

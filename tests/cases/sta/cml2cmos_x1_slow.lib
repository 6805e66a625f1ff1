/* cml2cmos_x1_slow.lib -- HAND-WRITTEN TEST INPUT for tests/test_sta.py.
   Made-up numbers, NOT a characterised view of cml2cmos_x1: every table is filled from
   the linear formula delay = d0 + ks*slew + R*load (fall = 0.92 x rise),
   transition = t0 + kt*slew + Rt*load (fall = 0.85 x rise), with
   d0=0.075 ns ks=0.25 R=6.0 kohm t0=0.03 ns kt=0.12 Rt=10.0 kohm.
   Units and thresholds follow the header of the kit's
   sg13g2_stdcell_typ_1p20V_25C.lib (ns, pF, uA, pW, kohm, V; delay 50 %,
   slew 20-80 %).  Indices: spec/timing.toml [liberty]. */
library (cml2cmos_x1_slow) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VCC, 1.89);
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (cml2cmos_x1_slow) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : cml2cmos_x1_slow;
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
          "0.08225, 0.08825, 0.10625, 0.13625, 0.19625", \
          "0.08350, 0.08950, 0.10750, 0.13750, 0.19750", \
          "0.08600, 0.09200, 0.11000, 0.14000, 0.20000", \
          "0.09350, 0.09950, 0.11750, 0.14750, 0.20750", \
          "0.10600, 0.11200, 0.13000, 0.16000, 0.22000", \
          "0.13100, 0.13700, 0.15500, 0.18500, 0.24500" \
          );
        }
        rise_transition (delay_6x5) {
          values ( \
          "0.04060, 0.05060, 0.08060, 0.13060, 0.23060", \
          "0.04120, 0.05120, 0.08120, 0.13120, 0.23120", \
          "0.04240, 0.05240, 0.08240, 0.13240, 0.23240", \
          "0.04600, 0.05600, 0.08600, 0.13600, 0.23600", \
          "0.05200, 0.06200, 0.09200, 0.14200, 0.24200", \
          "0.06400, 0.07400, 0.10400, 0.15400, 0.25400" \
          );
        }
        cell_fall (delay_6x5) {
          values ( \
          "0.07567, 0.08119, 0.09775, 0.12535, 0.18055", \
          "0.07682, 0.08234, 0.09890, 0.12650, 0.18170", \
          "0.07912, 0.08464, 0.10120, 0.12880, 0.18400", \
          "0.08602, 0.09154, 0.10810, 0.13570, 0.19090", \
          "0.09752, 0.10304, 0.11960, 0.14720, 0.20240", \
          "0.12052, 0.12604, 0.14260, 0.17020, 0.22540" \
          );
        }
        fall_transition (delay_6x5) {
          values ( \
          "0.03451, 0.04301, 0.06851, 0.11101, 0.19601", \
          "0.03502, 0.04352, 0.06902, 0.11152, 0.19652", \
          "0.03604, 0.04454, 0.07004, 0.11254, 0.19754", \
          "0.03910, 0.04760, 0.07310, 0.11560, 0.20060", \
          "0.04420, 0.05270, 0.07820, 0.12070, 0.20570", \
          "0.05440, 0.06290, 0.08840, 0.13090, 0.21590" \
          );
        }
      }
      timing () {
        related_pin : "AN";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_6x5) {
          values ( \
          "0.08225, 0.08825, 0.10625, 0.13625, 0.19625", \
          "0.08350, 0.08950, 0.10750, 0.13750, 0.19750", \
          "0.08600, 0.09200, 0.11000, 0.14000, 0.20000", \
          "0.09350, 0.09950, 0.11750, 0.14750, 0.20750", \
          "0.10600, 0.11200, 0.13000, 0.16000, 0.22000", \
          "0.13100, 0.13700, 0.15500, 0.18500, 0.24500" \
          );
        }
        rise_transition (delay_6x5) {
          values ( \
          "0.04060, 0.05060, 0.08060, 0.13060, 0.23060", \
          "0.04120, 0.05120, 0.08120, 0.13120, 0.23120", \
          "0.04240, 0.05240, 0.08240, 0.13240, 0.23240", \
          "0.04600, 0.05600, 0.08600, 0.13600, 0.23600", \
          "0.05200, 0.06200, 0.09200, 0.14200, 0.24200", \
          "0.06400, 0.07400, 0.10400, 0.15400, 0.25400" \
          );
        }
        cell_fall (delay_6x5) {
          values ( \
          "0.07567, 0.08119, 0.09775, 0.12535, 0.18055", \
          "0.07682, 0.08234, 0.09890, 0.12650, 0.18170", \
          "0.07912, 0.08464, 0.10120, 0.12880, 0.18400", \
          "0.08602, 0.09154, 0.10810, 0.13570, 0.19090", \
          "0.09752, 0.10304, 0.11960, 0.14720, 0.20240", \
          "0.12052, 0.12604, 0.14260, 0.17020, 0.22540" \
          );
        }
        fall_transition (delay_6x5) {
          values ( \
          "0.03451, 0.04301, 0.06851, 0.11101, 0.19601", \
          "0.03502, 0.04352, 0.06902, 0.11152, 0.19652", \
          "0.03604, 0.04454, 0.07004, 0.11254, 0.19754", \
          "0.03910, 0.04760, 0.07310, 0.11560, 0.20060", \
          "0.04420, 0.05270, 0.07820, 0.12070, 0.20570", \
          "0.05440, 0.06290, 0.08840, 0.13090, 0.21590" \
          );
        }
      }
    }
  }
}

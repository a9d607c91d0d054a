/* cla_sg13g2_slow_1p08V_125C: written by cutoff-leakage-audit 0.1.0. */
/* Every figure comes from ngspice runs on the kit's netlists at slow_1p08V_125C. */

library (cla_sg13g2_slow_1p08V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1,pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  leakage_power_unit : "1pW";
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);

  cell (sg13g2_dfrbp_1) {
    area : 52.6176;
    cell_leakage_power : 2602.027;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q&Q_N";
      value : 2273.314;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q&Q_N";
      value : 2364.636;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q&!Q_N";
      value : 3143.756;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q&Q_N";
      value : 2308.706;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q&Q_N";
      value : 2999.954;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q&!Q_N";
      value : 2901.887;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q&Q_N";
      value : 2146.648;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q&Q_N";
      value : 2268.815;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q&!Q_N";
      value : 2865.358;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q&Q_N";
      value : 2182.04;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q&Q_N";
      value : 2766.706;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q&!Q_N";
      value : 3002.507;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00354939;
      rise_capacitance : 0.003553069;
      fall_capacitance : 0.003545711;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.001627582;
      rise_capacitance : 0.001629241;
      fall_capacitance : 0.001625923;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003775129;
      rise_capacitance : 0.003781995;
      fall_capacitance : 0.003768262;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }

  cell (sg13g2_dlhq_1) {
    area : 30.8448;
    cell_leakage_power : 1683.226;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!D&!GATE&!Q";
      value : 1631.567;
    }
    leakage_power () {
      when : "!D&!GATE&Q";
      value : 1374.678;
    }
    leakage_power () {
      when : "!D&GATE&!Q";
      value : 1839.77;
    }
    leakage_power () {
      when : "D&!GATE&!Q";
      value : 2106.879;
    }
    leakage_power () {
      when : "D&!GATE&Q";
      value : 1548.767;
    }
    leakage_power () {
      when : "D&GATE&Q";
      value : 1597.693;
    }
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002649525;
      rise_capacitance : 0.002652019;
      fall_capacitance : 0.002647031;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      clock : true;
      capacitance : 0.003051311;
      rise_capacitance : 0.003046833;
      fall_capacitance : 0.003055789;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}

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

  cell (sg13g2_dfrbpq_2) {
    area : 50.8032;
    cell_leakage_power : 2683.553;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!Q";
      value : 2592.281;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!Q";
      value : 2683.603;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&Q";
      value : 2750.377;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!Q";
      value : 2627.673;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!Q";
      value : 3318.911;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&Q";
      value : 2508.54;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!Q";
      value : 2465.604;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!Q";
      value : 2587.782;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&Q";
      value : 2472.022;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!Q";
      value : 2501.007;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!Q";
      value : 3085.673;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&Q";
      value : 2609.16;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003549363;
      rise_capacitance : 0.003552986;
      fall_capacitance : 0.003545739;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.001627582;
      rise_capacitance : 0.001629241;
      fall_capacitance : 0.001625924;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003775136;
      rise_capacitance : 0.003782002;
      fall_capacitance : 0.003768269;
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

  cell (sg13g2_sdfbbp_1) {
    area : 63.504;
    cell_leakage_power : 3451.21;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 2465.532;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 2812.229;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 2666.128;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 3012.813;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 2506.719;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 2853.415;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 3461.966;
    }
    leakage_power () {
      when : "!CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 4209.742;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 2603.811;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 3402.185;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
      value : 3582.647;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 2804.396;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 3602.781;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
      value : 3783.231;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 2644.987;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 3443.372;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
      value : 3623.833;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 3549.313;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 3960.824;
    }
    leakage_power () {
      when : "!CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
      value : 3905.543;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3091.161;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 3838.937;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 2700.191;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 3046.888;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 2959.413;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 3707.189;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 3248.665;
    }
    leakage_power () {
      when : "!CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 3996.441;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3178.507;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 3590.019;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
      value : 3534.738;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 2838.46;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 3636.844;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
      value : 3817.295;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3046.759;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 3458.271;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
      value : 3402.99;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 3336.011;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 3747.533;
    }
    leakage_power () {
      when : "!CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
      value : 3692.252;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3107.783;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 2868.493;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 3308.368;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 3069.089;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3148.959;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 2909.68;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 3749.07;
    }
    leakage_power () {
      when : "CLK&!D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 4023.309;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3195.129;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 3458.461;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
      value : 3551.36;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 3395.725;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 3659.045;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
      value : 3751.955;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3236.316;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 3499.647;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
      value : 3592.547;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 3836.416;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 4613.288;
    }
    leakage_power () {
      when : "CLK&!D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
      value : 4192.658;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3378.265;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 3652.504;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 3342.431;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 3103.152;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3246.517;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 3520.756;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 3535.779;
    }
    leakage_power () {
      when : "CLK&D&!RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 3810.018;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3465.622;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&!Q&Q_N";
      value : 4242.482;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&!SCE&SET_B&Q&!Q_N";
      value : 3821.853;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&!SET_B&Q&!Q_N";
      value : 3429.778;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&!Q&Q_N";
      value : 3693.109;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&!SCD&SCE&SET_B&Q&!Q_N";
      value : 3786.019;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&!SET_B&Q&!Q_N";
      value : 3333.863;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&!Q&Q_N";
      value : 4110.734;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&!SCE&SET_B&Q&!Q_N";
      value : 3690.105;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&!SET_B&Q&!Q_N";
      value : 3623.125;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&SET_B&!Q&Q_N";
      value : 4399.997;
    }
    leakage_power () {
      when : "CLK&D&RESET_B&SCD&SCE&SET_B&Q&!Q_N";
      value : 3979.356;
    }
    ff (IQ,IQN) {
      clocked_on : "CLK";
      next_state : "(SCE*SCD)+(!SCE*D)";
      clear : "!RESET_B";
      preset : "!SET_B";
      clear_preset_var1 : H;
      clear_preset_var2 : L;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.003554037;
      rise_capacitance : 0.003552412;
      fall_capacitance : 0.003555661;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (D) {
      direction : input;
      capacitance : 0.002022032;
      rise_capacitance : 0.00202185;
      fall_capacitance : 0.002022214;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.002021658;
      rise_capacitance : 0.002021516;
      fall_capacitance : 0.0020218;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCD) {
      direction : input;
      capacitance : 0.001859058;
      rise_capacitance : 0.00185881;
      fall_capacitance : 0.001859307;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCE) {
      direction : input;
      capacitance : 0.003453728;
      rise_capacitance : 0.003452543;
      fall_capacitance : 0.003454913;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SET_B) {
      direction : input;
      capacitance : 0.004575705;
      rise_capacitance : 0.0045751;
      fall_capacitance : 0.00457631;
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

  cell (sg13g2_dllrq_1) {
    area : 29.0304;
    cell_leakage_power : 1809.726;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!D&!GATE_N&!RESET_B&!Q";
      value : 1747.969;
    }
    leakage_power () {
      when : "!D&!GATE_N&RESET_B&!Q";
      value : 1841.794;
    }
    leakage_power () {
      when : "!D&GATE_N&!RESET_B&!Q";
      value : 1540.47;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&!Q";
      value : 1634.295;
    }
    leakage_power () {
      when : "!D&GATE_N&RESET_B&Q";
      value : 1726.912;
    }
    leakage_power () {
      when : "D&!GATE_N&!RESET_B&!Q";
      value : 1606.709;
    }
    leakage_power () {
      when : "D&!GATE_N&RESET_B&Q";
      value : 1953.035;
    }
    leakage_power () {
      when : "D&GATE_N&!RESET_B&!Q";
      value : 2016.495;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&!Q";
      value : 2110.32;
    }
    leakage_power () {
      when : "D&GATE_N&RESET_B&Q";
      value : 1919.264;
    }
    latch (IQ,IQN) {
      enable : "!GATE_N";
      data_in : "D";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      capacitance : 0.002649722;
      rise_capacitance : 0.002652713;
      fall_capacitance : 0.002646731;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE_N) {
      direction : input;
      clock : true;
      capacitance : 0.003051737;
      rise_capacitance : 0.00305663;
      fall_capacitance : 0.003046845;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00263695;
      rise_capacitance : 0.002641574;
      fall_capacitance : 0.002632326;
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

  cell (sg13g2_slgcp_1) {
    area : 30.8448;
    clock_gating_integrated_cell : "latch_posedge_precontrol";
    cell_leakage_power : 2083.993;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : VDD;
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : VSS;
    }
    leakage_power () {
      when : "!CLK&!GATE&!SCE&!GCLK";
      value : 1676.441;
    }
    leakage_power () {
      when : "!CLK&!GATE&SCE&!GCLK";
      value : 1937.709;
    }
    leakage_power () {
      when : "!CLK&GATE&!SCE&!GCLK";
      value : 1829.859;
    }
    leakage_power () {
      when : "!CLK&GATE&SCE&!GCLK";
      value : 1655.02;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&!GCLK";
      value : 1788.282;
    }
    leakage_power () {
      when : "CLK&!GATE&!SCE&GCLK";
      value : 2311.937;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&!GCLK";
      value : 2516.769;
    }
    leakage_power () {
      when : "CLK&!GATE&SCE&GCLK";
      value : 2346.481;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&!GCLK";
      value : 2408.919;
    }
    leakage_power () {
      when : "CLK&GATE&!SCE&GCLK";
      value : 2238.631;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&!GCLK";
      value : 2234.08;
    }
    leakage_power () {
      when : "CLK&GATE&SCE&GCLK";
      value : 2063.791;
    }
    statetable ("CLK GATE SCE", "int_GATE") {
      table : "L L L : - : L,\
               L L H : - : H,\
               L H L : - : H,\
               L H H : - : H,\
               H - - : - : N";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      clock_gate_clock_pin : true;
      capacitance : 0.005455306;
      rise_capacitance : 0.005448218;
      fall_capacitance : 0.005462394;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (GATE) {
      direction : input;
      clock_gate_enable_pin : true;
      capacitance : 0.002649668;
      rise_capacitance : 0.002645315;
      fall_capacitance : 0.002654021;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (SCE) {
      direction : input;
      clock_gate_test_pin : true;
      capacitance : 0.002239724;
      rise_capacitance : 0.002242637;
      fall_capacitance : 0.002236811;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (int_GATE) {
      direction : internal;
      internal_node : "int_GATE";
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK * int_GATE";
      clock_gate_out_pin : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
  }
}

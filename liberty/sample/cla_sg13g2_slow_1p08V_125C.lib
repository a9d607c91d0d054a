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
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (mpw_CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1ds1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }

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
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "0.1711517, 0.4034515, 0.6321216, 0.8667466" \
          );
        }
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
          "0.2450287, 0.2423217, 0.2868842, 0.3712421, 0.5206815, 0.6638943" \
          );
        }
      }
      internal_power () {
        when : "!D&!RESET_B&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.006097589, 0.005807098, 0.005733094, 0.005783762, 0.006101334, 0.006977502, 0.009029896" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.01004116, 0.009773143, 0.009705528, 0.009754751, 0.010053, 0.0108849, 0.01286452" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.006098625, 0.005805195, 0.00573062, 0.005783166, 0.006103966, 0.006984247, 0.009041053" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.01003144, 0.009761043, 0.009693295, 0.009743146, 0.0100431, 0.01087767, 0.01286073" \
          );
        }
      }
      internal_power () {
        when : "D&!RESET_B&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.006093905, 0.005803474, 0.005729833, 0.005781334, 0.006099719, 0.006976639, 0.009029683" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.01003945, 0.009771819, 0.009704535, 0.009754051, 0.01005257, 0.0108848, 0.01286457" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&Q&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.006265519, 0.005971631, 0.005897159, 0.005950064, 0.006271526, 0.007153617, 0.009213343" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.00996324, 0.009698575, 0.009632094, 0.009683594, 0.009984899, 0.01081844, 0.01279685" \
          );
        }
      }
      internal_power () {
        when : "!D&RESET_B&Q&!Q_N";
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.016439, 0.01617834, 0.01612916, 0.01621817, 0.01657266, 0.01748349, 0.01958163" \
          );
        }
      }
      internal_power () {
        when : "D&RESET_B&!Q&Q_N";
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.01614272, 0.01584687, 0.01575191, 0.01576037, 0.01601436, 0.01681611, 0.0188193" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.001627582;
      rise_capacitance : 0.001629241;
      fall_capacitance : 0.001625923;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 0.88968, 1.263, 2.5074");
          index_2 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.06579687, -0.0294645, -0.01213212, 0.02585246, 0.07166009", \
          "-0.1554054, -0.1238231, -0.1064907, -0.06800611, -0.02144847", \
          "-0.208514, -0.1931816, -0.1788493, -0.1418647, -0.09605703", \
          "-0.2640138, -0.2669314, -0.258349, -0.2233645, -0.1780568", \
          "-0.3045136, -0.3194312, -0.3198488, -0.2876142, -0.2428066", \
          "-0.3920132, -0.4244797, -0.4595399, -0.4430622, -0.4010046" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074");
          index_2 ("0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.8852, 2.5074");
          values ( \
          "-0.02616406, 0.01747369, 0.05161144, 0.1013869, 0.1538733, 0.1943597, 0.2484935, 0.2936274", \
          "-0.08277953, -0.03789178, -0.004004027, 0.04527147, 0.09750783, 0.1382442, 0.1926281, 0.2375119", \
          "-0.132395, -0.08925724, -0.05561949, -0.006343991, 0.04585183, 0.08633819, 0.1407221, 0.1861059", \
          "-0.1702487, -0.1313609, -0.09947315, -0.0519317, -0.0002358839, 0.03995994, 0.09434381, 0.1399175", \
          "-0.1996023, -0.1667146, -0.1368268, -0.09078537, -0.04041386, -0.0007180421, 0.05291583, 0.0982395", \
          "-0.2346343, -0.2107465, -0.1846088, -0.1415673, -0.09294584, -0.05450002, -0.001366145, 0.04320752", \
          "-0.2626663, -0.2467785, -0.2253908, -0.1856153, -0.1390039, -0.101558, -0.04967417, -0.005540293", \
          "-0.3077302, -0.3038425, -0.2919547, -0.2594427, -0.2178313, -0.1828855, -0.1335016, -0.09042203", \
          "-0.364352, -0.3729643, -0.3763265, -0.3565645, -0.3232031, -0.2930073, -0.2478734, -0.2072938", \
          "-0.4079738, -0.4254385, -0.4412082, -0.4336863, -0.4084278, -0.3828791, -0.3424952, -0.3045741" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
          "0.2178906, 0.1373371, 0.1062835, 0.04873608, -0.01240806", \
          "0.4099949, 0.3266723, 0.290366, 0.2260686, 0.1611744", \
          "0.6157565, 0.5224508, 0.476688, 0.3987301, 0.324836", \
          "0.8475063, 0.743359, 0.6880702, 0.5940969, 0.508173" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
          "0.1956406, 0.0881653, 0.02453563, -0.09296539, -0.2119964", \
          "0.4071886, 0.3013926, 0.237153, 0.1159801, -0.006398606", \
          "0.6308015, 0.5246748, 0.4610316, 0.340616, 0.2159427", \
          "0.8849864, 0.7720447, 0.7083196, 0.5912907, 0.468955" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!RESET_B&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.0006372448, -0.0006366406, -0.0006357368, -0.0006343943, -0.0006321355, -0.0006286383, -0.0006230592" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0009212808, 0.0009198057, 0.0009196104, 0.0009195816, 0.0009195217, 0.0009194086, 0.0009192924" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.006441849, 0.006378189, 0.006356037, 0.00635332, 0.006439856, 0.006743936, 0.007519603" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.008233151, 0.008149516, 0.00810809, 0.008088318, 0.00817607, 0.008492497, 0.009289369" \
          );
        }
      }
      internal_power () {
        when : "!CLK&RESET_B&Q&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.006441661, 0.006377911, 0.006355701, 0.006352848, 0.006439261, 0.006742997, 0.007517901" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.008233193, 0.008149689, 0.00810834, 0.008088691, 0.008176646, 0.008493422, 0.009291017" \
          );
        }
      }
      internal_power () {
        when : "CLK&!RESET_B&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.0006375143, -0.0006364469, -0.0006355307, -0.0006341867, -0.0006319398, -0.0006284623, -0.0006229198" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0009208209, 0.0009197808, 0.000919596, 0.0009195721, 0.000919509, 0.0009193894, 0.0009192615" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0003579905, 0.0002514876, 0.0002406457, 0.0002723927, 0.0003955081, 0.0007125404, 0.001441099" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.002295421, 0.002170215, 0.002159664, 0.002190206, 0.002307771, 0.002610944, 0.003315829" \
          );
        }
      }
      internal_power () {
        when : "CLK&RESET_B&Q&!Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.0003577649, 0.0002512611, 0.000240406, 0.0002721066, 0.0003951285, 0.0007119703, 0.001440143" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.002295637, 0.002170432, 0.002159895, 0.002190484, 0.002308121, 0.002611471, 0.003316709" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.003775129;
      rise_capacitance : 0.003781995;
      fall_capacitance : 0.003768262;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
          "0.2324922, 0.1521886, 0.1208851, 0.0638608, 0.002678512", \
          "0.4187633, 0.3364522, 0.3022734, 0.2414991, 0.1788168", \
          "0.6261355, 0.5366866, 0.4954483, 0.4254372, 0.3575049", \
          "0.8791403, 0.7817945, 0.7330163, 0.6514026, 0.5754476" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.51636, 1.263, 2.5074");
          index_2 ("0.0186, 0.51636, 1.263, 2.5074");
          values ( \
          "-0.1725273, -0.08891922, -0.04071391, 0.01150851", \
          "-0.3568541, -0.2672366, -0.2170313, -0.1643089", \
          "-0.5473731, -0.4483144, -0.3933591, -0.3388867", \
          "-0.7706375, -0.6661222, -0.6069652, -0.5486944" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_4x4) {
          index_1 ("0.0186, 0.26748, 0.51636, 1.263, 2.5074");
          values ( \
          "0.174852, 0.4136816, 0.6000284, 0.9418304, 1.274731" \
          );
        }
      }
      internal_power () {
        when : "!CLK&!D&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.001933851, -0.001938361, -0.00193817, -0.001938223, -0.001938273, -0.001938224, -0.001938299" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.001968295, 0.001944671, 0.001942379, 0.001941293, 0.00194063, 0.001940182, 0.001940074" \
          );
        }
      }
      internal_power () {
        when : "!CLK&D&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.005463347, 0.0053239, 0.005268868, 0.005225901, 0.005245903, 0.005468182, 0.006241728" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.01065264, 0.01046768, 0.01038101, 0.01033337, 0.01036674, 0.01070309, 0.0116677" \
          );
        }
      }
      internal_power () {
        when : "CLK&!D&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.001934129, -0.001938365, -0.001938183, -0.001938212, -0.001938254, -0.001938204, -0.001938285" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.001972172, 0.001945504, 0.001942956, 0.001941712, 0.00194095, 0.001940444, 0.001940339" \
          );
        }
      }
      internal_power () {
        when : "CLK&D&!Q&Q_N";
        rise_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "-0.0008835235, -0.0009679712, -0.0009909104, -0.001003993, -0.000981421, -0.0008336426, -0.000314446" \
          );
        }
        fall_power (passive_POWER_7x1ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
          "0.004400449, 0.00428304, 0.004265794, 0.004285428, 0.004385389, 0.004657987, 0.005299767" \
          );
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.2771549, 0.3682303, 0.43543, 0.5471055, 0.7344416, 1.044745, 1.562204", \
          "0.3122964, 0.4038845, 0.4711461, 0.5822683, 0.7685239, 1.07883, 1.596246", \
          "0.3458033, 0.4373924, 0.5047538, 0.6160796, 0.8026587, 1.112964, 1.63038", \
          "0.4005028, 0.4922244, 0.5596224, 0.6714176, 0.8582119, 1.168574, 1.686009", \
          "0.4811766, 0.5728046, 0.6401748, 0.7518432, 0.9387139, 1.249128, 1.766564", \
          "0.5957391, 0.6872499, 0.7545444, 0.8661751, 1.052877, 1.363277, 1.880728", \
          "0.7545302, 0.845152, 0.9123288, 1.023829, 1.210532, 1.520847, 2.038262" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02971798, 0.1587983, 0.254745, 0.413827, 0.6804298, 1.124873, 1.865733", \
          "0.02969898, 0.1586921, 0.2547416, 0.4136736, 0.6803714, 1.124749, 1.865725", \
          "0.0297898, 0.1587537, 0.254738, 0.4138314, 0.680366, 1.124741, 1.865887", \
          "0.02976126, 0.1588114, 0.2546687, 0.4138196, 0.6803479, 1.124892, 1.865708", \
          "0.02970718, 0.1587532, 0.2547591, 0.4137563, 0.6803255, 1.124916, 1.865967", \
          "0.02995127, 0.1588304, 0.2547012, 0.4138229, 0.6804153, 1.124819, 1.866022", \
          "0.03068735, 0.1587942, 0.2546935, 0.4138066, 0.6804047, 1.124857, 1.865907" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.2496287, 0.3330779, 0.3905119, 0.4858671, 0.6456138, 0.9093834, 1.349093", \
          "0.2848541, 0.3688573, 0.4263278, 0.5212135, 0.6798506, 0.9435872, 1.383295", \
          "0.3186029, 0.4026313, 0.4602305, 0.5551112, 0.7142953, 0.9780507, 1.417743", \
          "0.3724151, 0.4565021, 0.514166, 0.609574, 0.7687033, 1.032492, 1.472217", \
          "0.4493823, 0.5334238, 0.5910323, 0.6863834, 0.8457639, 1.109585, 1.549277", \
          "0.5531235, 0.6371382, 0.6946799, 0.7898851, 0.9488659, 1.212674, 1.652392", \
          "0.6868724, 0.7708384, 0.8283959, 0.9234803, 1.08251, 1.346251, 1.785989" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02441729, 0.128922, 0.2051811, 0.3319468, 0.5444423, 0.8984766, 1.489064", \
          "0.02441396, 0.1288121, 0.2051738, 0.3317379, 0.5444468, 0.8985204, 1.489066", \
          "0.02442252, 0.1288822, 0.2051651, 0.3319159, 0.5444464, 0.8987214, 1.48907", \
          "0.02440317, 0.1289244, 0.2051044, 0.3319513, 0.5443685, 0.8984005, 1.489097", \
          "0.02440385, 0.1288894, 0.2051236, 0.3319383, 0.5444018, 0.8986437, 1.489377", \
          "0.02444191, 0.1288646, 0.2051002, 0.3318752, 0.5442881, 0.898629, 1.489407", \
          "0.02440116, 0.1289293, 0.2051804, 0.3319034, 0.5443045, 0.8984916, 1.489337" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        timing_sense : positive_unate;
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.3853758, 0.4643653, 0.5214694, 0.6161, 0.7763136, 1.040059, 1.479766", \
          "0.4201209, 0.4997689, 0.557104, 0.652151, 0.810977, 1.074745, 1.514423", \
          "0.4548442, 0.5345026, 0.5918205, 0.6866638, 0.8447504, 1.108482, 1.548157", \
          "0.5142995, 0.5939679, 0.6513156, 0.7464205, 0.9052977, 1.168994, 1.608635", \
          "0.6279612, 0.7117155, 0.7691871, 0.8642214, 1.022847, 1.286654, 1.726362", \
          "0.8111815, 0.8947916, 0.9522336, 1.047207, 1.206109, 1.46992, 1.909615", \
          "1.061645, 1.144953, 1.202348, 1.297202, 1.456005, 1.71978, 2.159512" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.02908201, 0.1299621, 0.2057722, 0.3321441, 0.5444104, 0.8985186, 1.489121", \
          "0.02909092, 0.1298783, 0.205714, 0.3322979, 0.5444541, 0.8987061, 1.489119", \
          "0.02907004, 0.1298996, 0.2056669, 0.3322707, 0.5445799, 0.8987237, 1.489374", \
          "0.02910825, 0.129895, 0.205821, 0.3322792, 0.5445954, 0.8987214, 1.489179", \
          "0.029127, 0.1299163, 0.2058144, 0.3321079, 0.5445873, 0.8987334, 1.489382", \
          "0.02906707, 0.1299573, 0.2058299, 0.3321075, 0.5445971, 0.898782, 1.48936", \
          "0.02926838, 0.1299714, 0.2057951, 0.33228, 0.5445441, 0.8987086, 1.489391" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.009977591, 0.01033708, 0.01042413, 0.01045988, 0.01066162, 0.01067702, 0.01068572", \
          "0.00981545, 0.01016621, 0.01021713, 0.01026073, 0.01009497, 0.0101083, 0.01011578", \
          "0.009756559, 0.01009477, 0.01012907, 0.01013335, 0.01026463, 0.01027935, 0.01028838", \
          "0.009753903, 0.01009687, 0.01015822, 0.01020056, 0.01023583, 0.01025062, 0.0102583", \
          "0.009884887, 0.01020808, 0.01028077, 0.01033799, 0.01041892, 0.01043834, 0.01044949", \
          "0.0103108, 0.01060313, 0.01066667, 0.01072415, 0.01079156, 0.01081609, 0.01083058", \
          "0.01137954, 0.01161836, 0.01169249, 0.01174234, 0.0116813, 0.01171123, 0.01173133" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01021169, 0.01056088, 0.01064174, 0.01072492, 0.01078393, 0.01080322, 0.01081556", \
          "0.01006698, 0.01040948, 0.0104513, 0.01046718, 0.01044454, 0.01046185, 0.01047364", \
          "0.0100502, 0.01038024, 0.01041322, 0.01042901, 0.01048699, 0.01050487, 0.01051583", \
          "0.01011276, 0.01045853, 0.01050492, 0.01060084, 0.01069322, 0.01071207, 0.0107244", \
          "0.01032081, 0.01065947, 0.01071633, 0.01077749, 0.01081327, 0.01083277, 0.01084563", \
          "0.01081966, 0.01115031, 0.01120258, 0.01123592, 0.011291, 0.01131351, 0.01132816", \
          "0.01192238, 0.01224941, 0.01230582, 0.01232427, 0.01238653, 0.01240979, 0.01242727" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01207603, 0.01240384, 0.01246554, 0.01251855, 0.01253489, 0.01255838, 0.01257696", \
          "0.01195688, 0.012281, 0.01234911, 0.01238777, 0.01243861, 0.01246306, 0.01248073", \
          "0.01189557, 0.01222148, 0.012283, 0.01234808, 0.01236258, 0.01238528, 0.01240225", \
          "0.01183534, 0.01215828, 0.0122254, 0.01229738, 0.0123422, 0.0123668, 0.01238361", \
          "0.01183833, 0.01214923, 0.01221531, 0.01226157, 0.01229404, 0.01231835, 0.01233442", \
          "0.01204499, 0.01233694, 0.01240775, 0.01247281, 0.01250011, 0.0125295, 0.01254842", \
          "0.01266514, 0.01293002, 0.0129924, 0.01305082, 0.01306799, 0.0131002, 0.01312289" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.3;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.1925404, 0.3200781, 0.3893782, 0.5019213, 0.6897252, 1.000389, 1.51808", \
          "0.2277674, 0.355859, 0.4251886, 0.5371625, 0.7236634, 1.034362, 1.552079", \
          "0.2615279, 0.3896327, 0.4590699, 0.571184, 0.7581353, 1.068887, 1.586565", \
          "0.3153331, 0.4434915, 0.5129822, 0.6255647, 0.8129923, 1.123637, 1.641354", \
          "0.3922458, 0.5204361, 0.589832, 0.7023487, 0.8896194, 1.20037, 1.718045", \
          "0.4959606, 0.6241681, 0.6935694, 0.8059634, 0.9930055, 1.303769, 1.821502", \
          "0.6298497, 0.7577221, 0.827125, 0.9394516, 1.126513, 1.437191, 1.954963" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.03872399, 0.1711748, 0.2617194, 0.4174339, 0.6828676, 1.127126, 1.868163", \
          "0.03874512, 0.1711576, 0.2616699, 0.4172201, 0.6828927, 1.127223, 1.868159", \
          "0.03866344, 0.1711019, 0.2616712, 0.4173749, 0.6828937, 1.127372, 1.868163", \
          "0.03878495, 0.1711719, 0.2616302, 0.4174529, 0.6829509, 1.127116, 1.868195", \
          "0.03884057, 0.1711971, 0.2617683, 0.4174047, 0.6829086, 1.127241, 1.868462", \
          "0.03874564, 0.1712466, 0.2617121, 0.4173509, 0.6829054, 1.127296, 1.868467", \
          "0.03876931, 0.1712837, 0.2618601, 0.417424, 0.6829856, 1.127162, 1.868405" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.2110158, 0.2615373, 0.2975268, 0.3522196, 0.4162458, 0.5143258, 0.6745369, 0.9386918, 1.378644", \
          "0.2461347, 0.2967706, 0.33289, 0.3879083, 0.4519898, 0.5495637, 0.7085831, 0.9727188, 1.412663", \
          "0.2796097, 0.330251, 0.3663728, 0.4214318, 0.4856089, 0.5833686, 0.742766, 1.006909, 1.446862", \
          "0.3343454, 0.3849051, 0.4210302, 0.4761784, 0.5404505, 0.6386246, 0.7984355, 1.062629, 1.502604", \
          "0.4149601, 0.4654439, 0.5015982, 0.556795, 0.621105, 0.719287, 0.8790124, 1.143251, 1.583228", \
          "0.5292221, 0.579786, 0.6159713, 0.6712367, 0.7355831, 0.8337583, 0.9935268, 1.257792, 1.697768", \
          "0.6857493, 0.7381175, 0.774795, 0.8303602, 0.8948377, 0.9930735, 1.152857, 1.417136, 1.857142" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.04942894, 0.08760802, 0.1148323, 0.1618359, 0.2285587, 0.3461052, 0.5527566, 0.9044391, 1.494397", \
          "0.04947045, 0.08764917, 0.114882, 0.1618733, 0.2285075, 0.346328, 0.5527546, 0.9045366, 1.494364", \
          "0.04954082, 0.08773605, 0.1149349, 0.1618368, 0.2285357, 0.3460786, 0.5527564, 0.9045364, 1.494471", \
          "0.0495851, 0.08779637, 0.1150318, 0.1618983, 0.2285711, 0.346131, 0.5526679, 0.9044475, 1.494421", \
          "0.0499456, 0.08818507, 0.1153381, 0.1621622, 0.2287169, 0.3463148, 0.5526908, 0.9044951, 1.494712", \
          "0.05125481, 0.08902949, 0.1159261, 0.1624314, 0.2288639, 0.3462752, 0.552878, 0.9045895, 1.494665", \
          "0.05684118, 0.09267471, 0.1185139, 0.1640012, 0.2295835, 0.3466418, 0.553008, 0.9046142, 1.494699" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : preset;
        timing_sense : negative_unate;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.3141357, 0.466841, 0.5390829, 0.6525075, 0.8415713, 1.15265, 1.670583", \
          "0.3488788, 0.5022322, 0.5747137, 0.6886451, 0.8762294, 1.18737, 1.705314", \
          "0.3836056, 0.5369753, 0.6094414, 0.7230998, 0.9100165, 1.221107, 1.739043", \
          "0.447068, 0.5964122, 0.6689111, 0.7828445, 0.9705061, 1.281497, 1.799424", \
          "0.5714133, 0.696267, 0.7652721, 0.8774741, 1.064375, 1.375127, 1.892789", \
          "0.7541269, 0.8794561, 0.9483983, 1.060576, 1.247576, 1.558465, 2.076187", \
          "1.003533, 1.130093, 1.198995, 1.311153, 1.497991, 1.808796, 2.32655" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.05800435, 0.1876801, 0.2737654, 0.4255061, 0.6884616, 1.131794, 1.872685", \
          "0.05800114, 0.1877474, 0.2737353, 0.4257317, 0.6882907, 1.131944, 1.872632", \
          "0.05800717, 0.1876868, 0.2737753, 0.4256578, 0.6884577, 1.132075, 1.872909", \
          "0.05799159, 0.1877609, 0.2737401, 0.4256742, 0.6886342, 1.132022, 1.872685", \
          "0.05807336, 0.1877288, 0.2737822, 0.4255235, 0.688493, 1.132083, 1.872934", \
          "0.05850533, 0.1877611, 0.273735, 0.4254984, 0.6885147, 1.132055, 1.872991", \
          "0.0594345, 0.1882296, 0.2740278, 0.4256863, 0.6883308, 1.131882, 1.872789" \
          );
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01021169, 0.01056088, 0.01064174, 0.01072492, 0.01078393, 0.01080322, 0.01081556", \
          "0.01006698, 0.01040948, 0.0104513, 0.01046718, 0.01044454, 0.01046185, 0.01047364", \
          "0.0100502, 0.01038024, 0.01041322, 0.01042901, 0.01048699, 0.01050487, 0.01051583", \
          "0.01011276, 0.01045853, 0.01050492, 0.01060084, 0.01069322, 0.01071207, 0.0107244", \
          "0.01032081, 0.01065947, 0.01071633, 0.01077749, 0.01081327, 0.01083277, 0.01084563", \
          "0.01081966, 0.01115031, 0.01120258, 0.01123592, 0.011291, 0.01131351, 0.01132816", \
          "0.01192238, 0.01224941, 0.01230582, 0.01232427, 0.01238653, 0.01240979, 0.01242727" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.009977591, 0.01013339, 0.01022664, 0.01033708, 0.01042413, 0.01045988, 0.01066162, 0.01067702, 0.01068572", \
          "0.00981545, 0.009975247, 0.01007101, 0.01016621, 0.01021713, 0.01026073, 0.01009497, 0.0101083, 0.01011578", \
          "0.009756559, 0.009910848, 0.0100066, 0.01009477, 0.01012907, 0.01013335, 0.01026463, 0.01027935, 0.01028838", \
          "0.009753903, 0.009903275, 0.009996324, 0.01009687, 0.01015822, 0.01020056, 0.01023583, 0.01025062, 0.0102583", \
          "0.009884887, 0.01002249, 0.01010884, 0.01020808, 0.01028077, 0.01033799, 0.01041892, 0.01043834, 0.01044949", \
          "0.0103108, 0.01042869, 0.01050894, 0.01060313, 0.01066667, 0.01072415, 0.01079156, 0.01081609, 0.01083058", \
          "0.01137954, 0.01146476, 0.01153281, 0.01161836, 0.01169249, 0.01174234, 0.0116813, 0.01171123, 0.01173133" \
          );
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
          "0.01207603, 0.01240384, 0.01246554, 0.01251855, 0.01253489, 0.01255838, 0.01257696", \
          "0.01195688, 0.012281, 0.01234911, 0.01238777, 0.01243861, 0.01246306, 0.01248073", \
          "0.01189557, 0.01222148, 0.012283, 0.01234808, 0.01236258, 0.01238528, 0.01240225", \
          "0.01183534, 0.01215828, 0.0122254, 0.01229738, 0.0123422, 0.0123668, 0.01238361", \
          "0.01183833, 0.01214923, 0.01221531, 0.01226157, 0.01229404, 0.01231835, 0.01233442", \
          "0.01204499, 0.01233694, 0.01240775, 0.01247281, 0.01250011, 0.0125295, 0.01254842", \
          "0.01266514, 0.01293002, 0.0129924, 0.01305082, 0.01306799, 0.0131002, 0.01312289" \
          );
        }
      }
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

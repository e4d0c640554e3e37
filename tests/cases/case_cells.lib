/* Test input written for tests/test_verilog_view.py and tests/test_liberty.py.
   The cells and every number in it are made up. Each 7x7 table holds
   BASE + 0.001 * row + 0.0001 * column, so its middle entry is BASE + 0.0033. */

library (advota_cases) {
  comment : "test input";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (case_xor2) {
    area : 10.8864;
    cell_leakage_power : 120.5;
    leakage_power () {
      value : 110.25;
      when : "!A&!B";
    }
    leakage_power () {
      value : 125.5;
      when : "A&!B";
    }
    leakage_power () {
      value : 121.75;
      when : "!A&B";
    }
    leakage_power () {
      value : 124.5;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "(A*B')+(A'*B)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1000, 0.1001, 0.1002, 0.1003, 0.1004, 0.1005, 0.1006", \
            "0.1010, 0.1011, 0.1012, 0.1013, 0.1014, 0.1015, 0.1016", \
            "0.1020, 0.1021, 0.1022, 0.1023, 0.1024, 0.1025, 0.1026", \
            "0.1030, 0.1031, 0.1032, 0.1033, 0.1034, 0.1035, 0.1036", \
            "0.1040, 0.1041, 0.1042, 0.1043, 0.1044, 0.1045, 0.1046", \
            "0.1050, 0.1051, 0.1052, 0.1053, 0.1054, 0.1055, 0.1056", \
            "0.1060, 0.1061, 0.1062, 0.1063, 0.1064, 0.1065, 0.1066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.1000, 1.1001, 1.1002, 1.1003, 1.1004, 1.1005, 1.1006", \
            "1.1010, 1.1011, 1.1012, 1.1013, 1.1014, 1.1015, 1.1016", \
            "1.1020, 1.1021, 1.1022, 1.1023, 1.1024, 1.1025, 1.1026", \
            "1.1030, 1.1031, 1.1032, 1.1033, 1.1034, 1.1035, 1.1036", \
            "1.1040, 1.1041, 1.1042, 1.1043, 1.1044, 1.1045, 1.1046", \
            "1.1050, 1.1051, 1.1052, 1.1053, 1.1054, 1.1055, 1.1056", \
            "1.1060, 1.1061, 1.1062, 1.1063, 1.1064, 1.1065, 1.1066" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.1500, 0.1501, 0.1502, 0.1503, 0.1504, 0.1505, 0.1506", \
            "0.1510, 0.1511, 0.1512, 0.1513, 0.1514, 0.1515, 0.1516", \
            "0.1520, 0.1521, 0.1522, 0.1523, 0.1524, 0.1525, 0.1526", \
            "0.1530, 0.1531, 0.1532, 0.1533, 0.1534, 0.1535, 0.1536", \
            "0.1540, 0.1541, 0.1542, 0.1543, 0.1544, 0.1545, 0.1546", \
            "0.1550, 0.1551, 0.1552, 0.1553, 0.1554, 0.1555, 0.1556", \
            "0.1560, 0.1561, 0.1562, 0.1563, 0.1564, 0.1565, 0.1566" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.1500, 1.1501, 1.1502, 1.1503, 1.1504, 1.1505, 1.1506", \
            "1.1510, 1.1511, 1.1512, 1.1513, 1.1514, 1.1515, 1.1516", \
            "1.1520, 1.1521, 1.1522, 1.1523, 1.1524, 1.1525, 1.1526", \
            "1.1530, 1.1531, 1.1532, 1.1533, 1.1534, 1.1535, 1.1536", \
            "1.1540, 1.1541, 1.1542, 1.1543, 1.1544, 1.1545, 1.1546", \
            "1.1550, 1.1551, 1.1552, 1.1553, 1.1554, 1.1555, 1.1556", \
            "1.1560, 1.1561, 1.1562, 1.1563, 1.1564, 1.1565, 1.1566" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2000, 0.2001, 0.2002, 0.2003, 0.2004, 0.2005, 0.2006", \
            "0.2010, 0.2011, 0.2012, 0.2013, 0.2014, 0.2015, 0.2016", \
            "0.2020, 0.2021, 0.2022, 0.2023, 0.2024, 0.2025, 0.2026", \
            "0.2030, 0.2031, 0.2032, 0.2033, 0.2034, 0.2035, 0.2036", \
            "0.2040, 0.2041, 0.2042, 0.2043, 0.2044, 0.2045, 0.2046", \
            "0.2050, 0.2051, 0.2052, 0.2053, 0.2054, 0.2055, 0.2056", \
            "0.2060, 0.2061, 0.2062, 0.2063, 0.2064, 0.2065, 0.2066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.2000, 1.2001, 1.2002, 1.2003, 1.2004, 1.2005, 1.2006", \
            "1.2010, 1.2011, 1.2012, 1.2013, 1.2014, 1.2015, 1.2016", \
            "1.2020, 1.2021, 1.2022, 1.2023, 1.2024, 1.2025, 1.2026", \
            "1.2030, 1.2031, 1.2032, 1.2033, 1.2034, 1.2035, 1.2036", \
            "1.2040, 1.2041, 1.2042, 1.2043, 1.2044, 1.2045, 1.2046", \
            "1.2050, 1.2051, 1.2052, 1.2053, 1.2054, 1.2055, 1.2056", \
            "1.2060, 1.2061, 1.2062, 1.2063, 1.2064, 1.2065, 1.2066" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.2500, 0.2501, 0.2502, 0.2503, 0.2504, 0.2505, 0.2506", \
            "0.2510, 0.2511, 0.2512, 0.2513, 0.2514, 0.2515, 0.2516", \
            "0.2520, 0.2521, 0.2522, 0.2523, 0.2524, 0.2525, 0.2526", \
            "0.2530, 0.2531, 0.2532, 0.2533, 0.2534, 0.2535, 0.2536", \
            "0.2540, 0.2541, 0.2542, 0.2543, 0.2544, 0.2545, 0.2546", \
            "0.2550, 0.2551, 0.2552, 0.2553, 0.2554, 0.2555, 0.2556", \
            "0.2560, 0.2561, 0.2562, 0.2563, 0.2564, 0.2565, 0.2566" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.2500, 1.2501, 1.2502, 1.2503, 1.2504, 1.2505, 1.2506", \
            "1.2510, 1.2511, 1.2512, 1.2513, 1.2514, 1.2515, 1.2516", \
            "1.2520, 1.2521, 1.2522, 1.2523, 1.2524, 1.2525, 1.2526", \
            "1.2530, 1.2531, 1.2532, 1.2533, 1.2534, 1.2535, 1.2536", \
            "1.2540, 1.2541, 1.2542, 1.2543, 1.2544, 1.2545, 1.2546", \
            "1.2550, 1.2551, 1.2552, 1.2553, 1.2554, 1.2555, 1.2556", \
            "1.2560, 1.2561, 1.2562, 1.2563, 1.2564, 1.2565, 1.2566" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3000, 0.3001, 0.3002, 0.3003, 0.3004, 0.3005, 0.3006", \
            "0.3010, 0.3011, 0.3012, 0.3013, 0.3014, 0.3015, 0.3016", \
            "0.3020, 0.3021, 0.3022, 0.3023, 0.3024, 0.3025, 0.3026", \
            "0.3030, 0.3031, 0.3032, 0.3033, 0.3034, 0.3035, 0.3036", \
            "0.3040, 0.3041, 0.3042, 0.3043, 0.3044, 0.3045, 0.3046", \
            "0.3050, 0.3051, 0.3052, 0.3053, 0.3054, 0.3055, 0.3056", \
            "0.3060, 0.3061, 0.3062, 0.3063, 0.3064, 0.3065, 0.3066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.3000, 1.3001, 1.3002, 1.3003, 1.3004, 1.3005, 1.3006", \
            "1.3010, 1.3011, 1.3012, 1.3013, 1.3014, 1.3015, 1.3016", \
            "1.3020, 1.3021, 1.3022, 1.3023, 1.3024, 1.3025, 1.3026", \
            "1.3030, 1.3031, 1.3032, 1.3033, 1.3034, 1.3035, 1.3036", \
            "1.3040, 1.3041, 1.3042, 1.3043, 1.3044, 1.3045, 1.3046", \
            "1.3050, 1.3051, 1.3052, 1.3053, 1.3054, 1.3055, 1.3056", \
            "1.3060, 1.3061, 1.3062, 1.3063, 1.3064, 1.3065, 1.3066" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.3500, 0.3501, 0.3502, 0.3503, 0.3504, 0.3505, 0.3506", \
            "0.3510, 0.3511, 0.3512, 0.3513, 0.3514, 0.3515, 0.3516", \
            "0.3520, 0.3521, 0.3522, 0.3523, 0.3524, 0.3525, 0.3526", \
            "0.3530, 0.3531, 0.3532, 0.3533, 0.3534, 0.3535, 0.3536", \
            "0.3540, 0.3541, 0.3542, 0.3543, 0.3544, 0.3545, 0.3546", \
            "0.3550, 0.3551, 0.3552, 0.3553, 0.3554, 0.3555, 0.3556", \
            "0.3560, 0.3561, 0.3562, 0.3563, 0.3564, 0.3565, 0.3566" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.3500, 1.3501, 1.3502, 1.3503, 1.3504, 1.3505, 1.3506", \
            "1.3510, 1.3511, 1.3512, 1.3513, 1.3514, 1.3515, 1.3516", \
            "1.3520, 1.3521, 1.3522, 1.3523, 1.3524, 1.3525, 1.3526", \
            "1.3530, 1.3531, 1.3532, 1.3533, 1.3534, 1.3535, 1.3536", \
            "1.3540, 1.3541, 1.3542, 1.3543, 1.3544, 1.3545, 1.3546", \
            "1.3550, 1.3551, 1.3552, 1.3553, 1.3554, 1.3555, 1.3556", \
            "1.3560, 1.3561, 1.3562, 1.3563, 1.3564, 1.3565, 1.3566" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.4000, 0.4001, 0.4002, 0.4003, 0.4004, 0.4005, 0.4006", \
            "0.4010, 0.4011, 0.4012, 0.4013, 0.4014, 0.4015, 0.4016", \
            "0.4020, 0.4021, 0.4022, 0.4023, 0.4024, 0.4025, 0.4026", \
            "0.4030, 0.4031, 0.4032, 0.4033, 0.4034, 0.4035, 0.4036", \
            "0.4040, 0.4041, 0.4042, 0.4043, 0.4044, 0.4045, 0.4046", \
            "0.4050, 0.4051, 0.4052, 0.4053, 0.4054, 0.4055, 0.4056", \
            "0.4060, 0.4061, 0.4062, 0.4063, 0.4064, 0.4065, 0.4066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.4000, 1.4001, 1.4002, 1.4003, 1.4004, 1.4005, 1.4006", \
            "1.4010, 1.4011, 1.4012, 1.4013, 1.4014, 1.4015, 1.4016", \
            "1.4020, 1.4021, 1.4022, 1.4023, 1.4024, 1.4025, 1.4026", \
            "1.4030, 1.4031, 1.4032, 1.4033, 1.4034, 1.4035, 1.4036", \
            "1.4040, 1.4041, 1.4042, 1.4043, 1.4044, 1.4045, 1.4046", \
            "1.4050, 1.4051, 1.4052, 1.4053, 1.4054, 1.4055, 1.4056", \
            "1.4060, 1.4061, 1.4062, 1.4063, 1.4064, 1.4065, 1.4066" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.4500, 0.4501, 0.4502, 0.4503, 0.4504, 0.4505, 0.4506", \
            "0.4510, 0.4511, 0.4512, 0.4513, 0.4514, 0.4515, 0.4516", \
            "0.4520, 0.4521, 0.4522, 0.4523, 0.4524, 0.4525, 0.4526", \
            "0.4530, 0.4531, 0.4532, 0.4533, 0.4534, 0.4535, 0.4536", \
            "0.4540, 0.4541, 0.4542, 0.4543, 0.4544, 0.4545, 0.4546", \
            "0.4550, 0.4551, 0.4552, 0.4553, 0.4554, 0.4555, 0.4556", \
            "0.4560, 0.4561, 0.4562, 0.4563, 0.4564, 0.4565, 0.4566" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.4500, 1.4501, 1.4502, 1.4503, 1.4504, 1.4505, 1.4506", \
            "1.4510, 1.4511, 1.4512, 1.4513, 1.4514, 1.4515, 1.4516", \
            "1.4520, 1.4521, 1.4522, 1.4523, 1.4524, 1.4525, 1.4526", \
            "1.4530, 1.4531, 1.4532, 1.4533, 1.4534, 1.4535, 1.4536", \
            "1.4540, 1.4541, 1.4542, 1.4543, 1.4544, 1.4545, 1.4546", \
            "1.4550, 1.4551, 1.4552, 1.4553, 1.4554, 1.4555, 1.4556", \
            "1.4560, 1.4561, 1.4562, 1.4563, 1.4564, 1.4565, 1.4566" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5000, 0.5001, 0.5002, 0.5003, 0.5004, 0.5005, 0.5006", \
            "0.5010, 0.5011, 0.5012, 0.5013, 0.5014, 0.5015, 0.5016", \
            "0.5020, 0.5021, 0.5022, 0.5023, 0.5024, 0.5025, 0.5026", \
            "0.5030, 0.5031, 0.5032, 0.5033, 0.5034, 0.5035, 0.5036", \
            "0.5040, 0.5041, 0.5042, 0.5043, 0.5044, 0.5045, 0.5046", \
            "0.5050, 0.5051, 0.5052, 0.5053, 0.5054, 0.5055, 0.5056", \
            "0.5060, 0.5061, 0.5062, 0.5063, 0.5064, 0.5065, 0.5066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.5000, 1.5001, 1.5002, 1.5003, 1.5004, 1.5005, 1.5006", \
            "1.5010, 1.5011, 1.5012, 1.5013, 1.5014, 1.5015, 1.5016", \
            "1.5020, 1.5021, 1.5022, 1.5023, 1.5024, 1.5025, 1.5026", \
            "1.5030, 1.5031, 1.5032, 1.5033, 1.5034, 1.5035, 1.5036", \
            "1.5040, 1.5041, 1.5042, 1.5043, 1.5044, 1.5045, 1.5046", \
            "1.5050, 1.5051, 1.5052, 1.5053, 1.5054, 1.5055, 1.5056", \
            "1.5060, 1.5061, 1.5062, 1.5063, 1.5064, 1.5065, 1.5066" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.5500, 0.5501, 0.5502, 0.5503, 0.5504, 0.5505, 0.5506", \
            "0.5510, 0.5511, 0.5512, 0.5513, 0.5514, 0.5515, 0.5516", \
            "0.5520, 0.5521, 0.5522, 0.5523, 0.5524, 0.5525, 0.5526", \
            "0.5530, 0.5531, 0.5532, 0.5533, 0.5534, 0.5535, 0.5536", \
            "0.5540, 0.5541, 0.5542, 0.5543, 0.5544, 0.5545, 0.5546", \
            "0.5550, 0.5551, 0.5552, 0.5553, 0.5554, 0.5555, 0.5556", \
            "0.5560, 0.5561, 0.5562, 0.5563, 0.5564, 0.5565, 0.5566" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.5500, 1.5501, 1.5502, 1.5503, 1.5504, 1.5505, 1.5506", \
            "1.5510, 1.5511, 1.5512, 1.5513, 1.5514, 1.5515, 1.5516", \
            "1.5520, 1.5521, 1.5522, 1.5523, 1.5524, 1.5525, 1.5526", \
            "1.5530, 1.5531, 1.5532, 1.5533, 1.5534, 1.5535, 1.5536", \
            "1.5540, 1.5541, 1.5542, 1.5543, 1.5544, 1.5545, 1.5546", \
            "1.5550, 1.5551, 1.5552, 1.5553, 1.5554, 1.5555, 1.5556", \
            "1.5560, 1.5561, 1.5562, 1.5563, 1.5564, 1.5565, 1.5566" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6000, 0.6001, 0.6002, 0.6003, 0.6004, 0.6005, 0.6006", \
            "0.6010, 0.6011, 0.6012, 0.6013, 0.6014, 0.6015, 0.6016", \
            "0.6020, 0.6021, 0.6022, 0.6023, 0.6024, 0.6025, 0.6026", \
            "0.6030, 0.6031, 0.6032, 0.6033, 0.6034, 0.6035, 0.6036", \
            "0.6040, 0.6041, 0.6042, 0.6043, 0.6044, 0.6045, 0.6046", \
            "0.6050, 0.6051, 0.6052, 0.6053, 0.6054, 0.6055, 0.6056", \
            "0.6060, 0.6061, 0.6062, 0.6063, 0.6064, 0.6065, 0.6066" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.6000, 1.6001, 1.6002, 1.6003, 1.6004, 1.6005, 1.6006", \
            "1.6010, 1.6011, 1.6012, 1.6013, 1.6014, 1.6015, 1.6016", \
            "1.6020, 1.6021, 1.6022, 1.6023, 1.6024, 1.6025, 1.6026", \
            "1.6030, 1.6031, 1.6032, 1.6033, 1.6034, 1.6035, 1.6036", \
            "1.6040, 1.6041, 1.6042, 1.6043, 1.6044, 1.6045, 1.6046", \
            "1.6050, 1.6051, 1.6052, 1.6053, 1.6054, 1.6055, 1.6056", \
            "1.6060, 1.6061, 1.6062, 1.6063, 1.6064, 1.6065, 1.6066" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.6500, 0.6501, 0.6502, 0.6503, 0.6504, 0.6505, 0.6506", \
            "0.6510, 0.6511, 0.6512, 0.6513, 0.6514, 0.6515, 0.6516", \
            "0.6520, 0.6521, 0.6522, 0.6523, 0.6524, 0.6525, 0.6526", \
            "0.6530, 0.6531, 0.6532, 0.6533, 0.6534, 0.6535, 0.6536", \
            "0.6540, 0.6541, 0.6542, 0.6543, 0.6544, 0.6545, 0.6546", \
            "0.6550, 0.6551, 0.6552, 0.6553, 0.6554, 0.6555, 0.6556", \
            "0.6560, 0.6561, 0.6562, 0.6563, 0.6564, 0.6565, 0.6566" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "1.6500, 1.6501, 1.6502, 1.6503, 1.6504, 1.6505, 1.6506", \
            "1.6510, 1.6511, 1.6512, 1.6513, 1.6514, 1.6515, 1.6516", \
            "1.6520, 1.6521, 1.6522, 1.6523, 1.6524, 1.6525, 1.6526", \
            "1.6530, 1.6531, 1.6532, 1.6533, 1.6534, 1.6535, 1.6536", \
            "1.6540, 1.6541, 1.6542, 1.6543, 1.6544, 1.6545, 1.6546", \
            "1.6550, 1.6551, 1.6552, 1.6553, 1.6554, 1.6555, 1.6556", \
            "1.6560, 1.6561, 1.6562, 1.6563, 1.6564, 1.6565, 1.6566" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0030;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0033;
      rise_capacitance : 0.0034;
      fall_capacitance : 0.0032;
    }
  }
  cell (case_tap) {
    area : 1.8144;
    cell_leakage_power : 0;
  }
}

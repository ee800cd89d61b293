/* Generated file, written by btikit char --corner typ_1p20V_25C --cells sg13g2_inv_1 --out liberty/sample/typ_1p20V_25C.lib */
library (btikit_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1,pf) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_temperature : 25 ;
  nom_voltage : 1.2 ;
  operating_conditions (typ_1p20V_25C) {
    process : 1 ;
    temperature : 25 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : typ_1p20V_25C ;
  lu_table_template (delay_template_12x12) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
    index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
  }
  cell (sg13g2_inv_1) {
    area : 5.4432 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003748925 ;
      rise_capacitance : 0.003748042 ;
      fall_capacitance : 0.003748925 ;
    }
    pin (Y) {
      direction : output ;
      function : "!A" ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01940481, 0.02414029, 0.02876065, 0.03815659, 0.04738723, 0.06561931, 0.1031644, 0.1407454, 0.2157406, 0.3729699, 0.5299844, 0.843874", \
                  "0.02758263, 0.03353757, 0.03814942, 0.047504, 0.05676445, 0.07512306, 0.1129396, 0.1505259, 0.2253384, 0.3811235, 0.5385046, 0.8524668", \
                  "0.03313739, 0.04085788, 0.04699463, 0.05709585, 0.06634381, 0.08471853, 0.1226311, 0.1603086, 0.2353666, 0.3906687, 0.5477097, 0.86173", \
                  "0.04011184, 0.05031725, 0.05845212, 0.07190828, 0.08272147, 0.1011796, 0.1391652, 0.176903, 0.2522062, 0.4082176, 0.5636281, 0.8778407", \
                  "0.04537417, 0.05763272, 0.06744831, 0.08372157, 0.09676335, 0.117729, 0.1556865, 0.1935232, 0.2688536, 0.4250838, 0.5809436, 0.8928117", \
                  "0.05333974, 0.06884099, 0.08143305, 0.1024471, 0.119361, 0.1464861, 0.188919, 0.2267803, 0.3022411, 0.4588305, 0.6147561, 0.925949", \
                  "0.06289298, 0.08257447, 0.09874993, 0.1261207, 0.1483747, 0.1842481, 0.2401094, 0.2833326, 0.3591069, 0.5156809, 0.6721404, 0.9841193", \
                  "0.0698395, 0.09280339, 0.1117955, 0.1442077, 0.1708078, 0.2139647, 0.2814353, 0.3335421, 0.4158864, 0.5728139, 0.7293024, 1.0421", \
                  "0.07971594, 0.1078487, 0.1313015, 0.1716694, 0.2051341, 0.2601285, 0.3471218, 0.414617, 0.5203573, 0.6866932, 0.8434527, 1.156485", \
                  "0.0902685, 0.1250298, 0.154202, 0.2048399, 0.247157, 0.3174541, 0.4305276, 0.5193034, 0.6589526, 0.8722368, 1.037488, 1.350924", \
                  "0.09666388, 0.136657, 0.1703462, 0.2290443, 0.2783851, 0.3607457, 0.4945204, 0.6006772, 0.768933, 1.026324, 1.223178, 1.545375", \
                  "0.1031748, 0.1514013, 0.1921568, 0.2635799, 0.323948, 0.4254403, 0.591992, 0.7257432, 0.9406348, 1.273213, 1.52767, 1.924338") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.0109484, 0.01706792, 0.0233587, 0.03654807, 0.04968807, 0.07598262, 0.1308011, 0.1855515, 0.2950262, 0.5230338, 0.7510106, 1.205884", \
                  "0.01635462, 0.02034827, 0.02527887, 0.0369363, 0.04971857, 0.07599446, 0.1308051, 0.1854526, 0.2951093, 0.5228074, 0.7509444, 1.20589", \
                  "0.02160279, 0.02633668, 0.03013305, 0.04002772, 0.05135199, 0.07610738, 0.1308153, 0.1855092, 0.2949225, 0.5230881, 0.7505128, 1.206144", \
                  "0.02894613, 0.03508592, 0.04009707, 0.04861281, 0.05792411, 0.0796616, 0.1309303, 0.1855112, 0.2949895, 0.5227303, 0.7510553, 1.206893", \
                  "0.03522454, 0.04268673, 0.04863531, 0.05869657, 0.0669493, 0.08606981, 0.1333691, 0.1857005, 0.295137, 0.5230688, 0.7506674, 1.206901", \
                  "0.04593458, 0.05568785, 0.06337863, 0.0761584, 0.0865274, 0.1038903, 0.1442885, 0.1916346, 0.2953598, 0.5230388, 0.7510682, 1.206497", \
                  "0.06120847, 0.07399262, 0.08428941, 0.1012462, 0.1147985, 0.1367195, 0.1731471, 0.2129502, 0.3055113, 0.5230938, 0.7511272, 1.207016", \
                  "0.07452942, 0.08973454, 0.1020731, 0.122643, 0.1390779, 0.1653852, 0.2070799, 0.2426242, 0.3248276, 0.5281743, 0.7512175, 1.206622", \
                  "0.09802926, 0.1171189, 0.1327663, 0.1591291, 0.1805103, 0.2147681, 0.2678473, 0.3094754, 0.3812671, 0.5585091, 0.7630176, 1.207047", \
                  "0.133261, 0.1573697, 0.1773031, 0.2112548, 0.2391331, 0.2844045, 0.35491, 0.4089895, 0.4949027, 0.6468497, 0.8238231, 1.227012", \
                  "0.1655358, 0.1933893, 0.2167224, 0.2567694, 0.2897714, 0.3438925, 0.4291387, 0.4948975, 0.5973821, 0.7578676, 0.9132609, 1.280265", \
                  "0.2256117, 0.2589155, 0.2876871, 0.3372269, 0.3785062, 0.4468922, 0.5560609, 0.6412406, 0.7745981, 0.9778851, 1.136501, 1.44734") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01805479, 0.02189699, 0.02560086, 0.03308287, 0.04042229, 0.05487096, 0.08466765, 0.1145394, 0.1740143, 0.2993905, 0.4242395, 0.6741765", \
                  "0.02621138, 0.0313919, 0.03544487, 0.04294785, 0.05034761, 0.06496334, 0.09501009, 0.1248068, 0.1841669, 0.3075906, 0.4332288, 0.6832415", \
                  "0.03202897, 0.03879963, 0.04415607, 0.0530145, 0.06040562, 0.07502506, 0.105211, 0.135144, 0.1946992, 0.317981, 0.441849, 0.6914929", \
                  "0.03962389, 0.04864151, 0.05579861, 0.06759228, 0.07702868, 0.09237237, 0.1225524, 0.1526206, 0.2123857, 0.3362197, 0.4594559, 0.7059533", \
                  "0.04557229, 0.05648234, 0.06518112, 0.0795375, 0.09096305, 0.1092765, 0.139962, 0.1699967, 0.2299589, 0.3540569, 0.4776116, 0.7233733", \
                  "0.05493455, 0.06894736, 0.08022007, 0.09890733, 0.1138708, 0.1377068, 0.1746785, 0.2049705, 0.2648961, 0.3893674, 0.5133818, 0.7601376", \
                  "0.0668615, 0.08494502, 0.0996654, 0.1243271, 0.1441875, 0.1759933, 0.2251645, 0.2629543, 0.3245586, 0.4492018, 0.5735411, 0.8214864", \
                  "0.07612792, 0.09747151, 0.114958, 0.1444388, 0.168391, 0.2069298, 0.2666242, 0.3124349, 0.3840607, 0.5089359, 0.6334298, 0.881815", \
                  "0.09057812, 0.1170889, 0.1389786, 0.176258, 0.2068272, 0.2564851, 0.3341687, 0.3939059, 0.4868429, 0.6285993, 0.7529972, 1.001667", \
                  "0.1087874, 0.1419947, 0.1695779, 0.2170171, 0.2562555, 0.3207452, 0.4229413, 0.5023074, 0.6261802, 0.8137804, 0.9562417, 1.20568", \
                  "0.122806, 0.1612497, 0.1933723, 0.2488889, 0.295057, 0.3713438, 0.493498, 0.5891343, 0.7394271, 0.9669242, 1.139757, 1.409844", \
                  "0.1445172, 0.1911209, 0.2303401, 0.2986509, 0.355868, 0.4510871, 0.6052366, 0.7274527, 0.9213165, 1.217849, 1.442475, 1.790296") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.008240672, 0.01259753, 0.01729063, 0.0270493, 0.03686171, 0.05634282, 0.09717038, 0.1378542, 0.2191406, 0.3887816, 0.5580196, 0.8963369", \
                  "0.01318366, 0.01605345, 0.01945456, 0.02779301, 0.03691262, 0.05644543, 0.0971636, 0.1376381, 0.2193175, 0.3887037, 0.5579362, 0.8962786", \
                  "0.01775773, 0.02147878, 0.02446156, 0.03108741, 0.03905985, 0.05687998, 0.0971632, 0.1378805, 0.2189487, 0.3888125, 0.5581897, 0.8964876", \
                  "0.02458625, 0.02948445, 0.03337267, 0.03995393, 0.0461675, 0.06110088, 0.09776387, 0.1379109, 0.2192884, 0.3883632, 0.558264, 0.8971239", \
                  "0.03055693, 0.03655164, 0.04121866, 0.04907297, 0.05547369, 0.06808401, 0.1012494, 0.1388837, 0.2193562, 0.3887747, 0.5577662, 0.8972717", \
                  "0.04097445, 0.04890635, 0.05510057, 0.06519149, 0.07325506, 0.08656041, 0.1134347, 0.1461812, 0.2206061, 0.3884718, 0.5583616, 0.8965416", \
                  "0.05605044, 0.06673587, 0.07514865, 0.08874687, 0.09946906, 0.1165378, 0.143698, 0.1699515, 0.2334725, 0.3898089, 0.5583641, 0.897374", \
                  "0.06928217, 0.0822851, 0.09251983, 0.1092551, 0.1224302, 0.1432149, 0.1755742, 0.2010756, 0.2559735, 0.3989167, 0.5600447, 0.8961206", \
                  "0.09282704, 0.1095641, 0.1229113, 0.1448917, 0.1623064, 0.1897329, 0.2316596, 0.2638268, 0.3155157, 0.4350774, 0.5783034, 0.8981656", \
                  "0.1282279, 0.1499332, 0.1674257, 0.1964818, 0.2198985, 0.2569759, 0.3133451, 0.3560446, 0.4228875, 0.5296457, 0.6465047, 0.9285906", \
                  "0.1606146, 0.1861943, 0.2070293, 0.2420035, 0.2701979, 0.3153306, 0.3846167, 0.4368551, 0.517515, 0.6412776, 0.7448461, 0.9909023", \
                  "0.2206757, 0.2523118, 0.2784756, 0.3228321, 0.3590499, 0.417486, 0.508226, 0.5774021, 0.6837619, 0.8427847, 0.9656579, 1.174715") ;
        }
      }
    }
  }
}

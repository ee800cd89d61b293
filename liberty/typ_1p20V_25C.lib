/* Generated file, written by btikit char --corner typ_1p20V_25C */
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
  cell (sg13g2_nand2_1) {
    area : 7.2576 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003749058 ;
      rise_capacitance : 0.003748367 ;
      fall_capacitance : 0.003749058 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003693608 ;
      rise_capacitance : 0.003693608 ;
      fall_capacitance : 0.003622108 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A&B)" ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02213687, 0.026921, 0.03154671, 0.04095829, 0.05017125, 0.0684036, 0.1059908, 0.1435562, 0.218524, 0.3758111, 0.5327549, 0.8466823", \
                  "0.03106419, 0.03622818, 0.04082645, 0.05026283, 0.05956885, 0.07795844, 0.1157833, 0.1533269, 0.2281753, 0.3839779, 0.5412996, 0.8552846", \
                  "0.03753516, 0.0444094, 0.05007864, 0.05977052, 0.06907017, 0.08748068, 0.1254731, 0.1631358, 0.2381859, 0.3935177, 0.5505645, 0.8645925", \
                  "0.04576655, 0.0548509, 0.06236308, 0.0750849, 0.08546372, 0.1039231, 0.1419331, 0.1797483, 0.2549983, 0.4110408, 0.5664281, 0.8806291", \
                  "0.05203657, 0.06296682, 0.07203547, 0.08742616, 0.09997936, 0.1203627, 0.1584634, 0.1962911, 0.2717182, 0.4279465, 0.583768, 0.8957013", \
                  "0.06149929, 0.0754426, 0.08710571, 0.1070083, 0.123304, 0.1497362, 0.1915809, 0.2294692, 0.3050044, 0.4616643, 0.6176342, 0.9287691", \
                  "0.07277798, 0.09064312, 0.1057331, 0.1317711, 0.153245, 0.1882285, 0.2431968, 0.2859955, 0.3618054, 0.5185206, 0.674996, 0.9869933", \
                  "0.08085814, 0.1018439, 0.1196658, 0.1506178, 0.1763571, 0.2185086, 0.2849762, 0.3365756, 0.4185074, 0.5755157, 0.7321162, 1.044909", \
                  "0.09204062, 0.1179934, 0.1401718, 0.178963, 0.2114951, 0.2653677, 0.3511961, 0.4181144, 0.5232776, 0.6892986, 0.8461422, 1.159244", \
                  "0.1032097, 0.1356305, 0.1634645, 0.2124934, 0.2539076, 0.32311, 0.4350543, 0.5231861, 0.6622289, 0.8748757, 1.039953, 1.353546", \
                  "0.1091707, 0.1467122, 0.1790584, 0.2362494, 0.2846954, 0.3661229, 0.498952, 0.6045475, 0.7722467, 1.029098, 1.225639, 1.547793", \
                  "0.1130581, 0.1586528, 0.1981276, 0.2683056, 0.3280356, 0.4289772, 0.5951804, 0.7287527, 0.9433575, 1.275675, 1.530094, 1.926554") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01408563, 0.02041598, 0.02672523, 0.03986001, 0.05305214, 0.07937377, 0.1340668, 0.1887446, 0.2984766, 0.526283, 0.7544369, 1.209324", \
                  "0.01810994, 0.02267041, 0.02794196, 0.0400356, 0.05306028, 0.07933958, 0.1340922, 0.1888992, 0.298448, 0.5263584, 0.7544014, 1.209296", \
                  "0.02412955, 0.02798749, 0.03218758, 0.04261507, 0.05421233, 0.07937272, 0.1341139, 0.1889282, 0.2983692, 0.5264069, 0.754101, 1.209265", \
                  "0.03235375, 0.03768827, 0.04224923, 0.05054318, 0.06027015, 0.08239586, 0.1341141, 0.1889546, 0.298461, 0.5262901, 0.7544246, 1.210331", \
                  "0.0394833, 0.0459099, 0.05126339, 0.06067369, 0.06890008, 0.08846415, 0.1364772, 0.188882, 0.2984889, 0.5263328, 0.7542098, 1.210169", \
                  "0.05179057, 0.06013263, 0.06704091, 0.07884322, 0.08875635, 0.1056963, 0.1469364, 0.1942899, 0.2985431, 0.5262465, 0.7544042, 1.210034", \
                  "0.06934486, 0.08038377, 0.08957513, 0.1052126, 0.1180061, 0.1391096, 0.175209, 0.2152241, 0.3082749, 0.5265381, 0.754485, 1.21036", \
                  "0.08456643, 0.09780399, 0.1088717, 0.12781, 0.1433097, 0.1685157, 0.2091232, 0.2445469, 0.3275252, 0.5311093, 0.7545878, 1.209801", \
                  "0.1113257, 0.1280937, 0.1422267, 0.1666439, 0.1867181, 0.2194542, 0.2709921, 0.3117623, 0.3833123, 0.5614339, 0.7661027, 1.210279", \
                  "0.1509683, 0.1723855, 0.1906122, 0.2222593, 0.2485929, 0.2918481, 0.3600006, 0.4130105, 0.4976563, 0.648947, 0.8265346, 1.230012", \
                  "0.186629, 0.2118418, 0.2332985, 0.2708939, 0.302216, 0.353992, 0.4365392, 0.5005045, 0.6013008, 0.7603711, 0.9157933, 1.283087", \
                  "0.2518462, 0.2829411, 0.3096833, 0.3567865, 0.3963666, 0.4620068, 0.5678374, 0.6508099, 0.7813565, 0.9821984, 1.139696, 1.449985") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02912591, 0.03613479, 0.0429399, 0.0567664, 0.07036464, 0.0972644, 0.1527797, 0.2082895, 0.319355, 0.5508606, 0.7822173, 1.244956", \
                  "0.03734893, 0.04421092, 0.05099098, 0.06489856, 0.07861439, 0.1057412, 0.1616202, 0.2171619, 0.3279189, 0.5581856, 0.7904347, 1.253215", \
                  "0.04496083, 0.05293965, 0.05961296, 0.07343512, 0.08714858, 0.1143318, 0.1703571, 0.2260707, 0.3370113, 0.5674132, 0.7976275, 1.260277", \
                  "0.05476074, 0.06492183, 0.07353505, 0.0885072, 0.102113, 0.1292389, 0.1853179, 0.2411557, 0.3523812, 0.5829933, 0.8132229, 1.274815", \
                  "0.06257717, 0.07459172, 0.08476556, 0.1024892, 0.1173757, 0.1443658, 0.2003974, 0.2562314, 0.3675867, 0.5985259, 0.8288498, 1.288325", \
                  "0.07503551, 0.09010877, 0.1029146, 0.1251886, 0.1438334, 0.1749436, 0.2309001, 0.2866802, 0.3980454, 0.6293036, 0.8600689, 1.320622", \
                  "0.09128777, 0.1103168, 0.1265965, 0.1551107, 0.1790187, 0.2187764, 0.2835212, 0.3391301, 0.4502553, 0.6814884, 0.9125678, 1.374012", \
                  "0.1043086, 0.1264443, 0.1454696, 0.1789779, 0.2072177, 0.2542731, 0.3306246, 0.3920267, 0.5028612, 0.7339098, 0.96494, 1.426746", \
                  "0.1253488, 0.1523845, 0.1757336, 0.2171291, 0.2522864, 0.3113134, 0.4073892, 0.4842251, 0.6088588, 0.8391222, 1.069849, 1.531758", \
                  "0.153259, 0.1867085, 0.215648, 0.2671955, 0.3112541, 0.3857743, 0.5085236, 0.6070541, 0.7661129, 1.019884, 1.249745, 1.710709", \
                  "0.1759431, 0.2144513, 0.2478899, 0.3074768, 0.3585301, 0.4453116, 0.5892642, 0.7055948, 0.8939477, 1.191942, 1.430845, 1.890613", \
                  "0.213215, 0.2597569, 0.3002021, 0.3726665, 0.4349572, 0.5410688, 0.7184636, 0.8633182, 1.099603, 1.474622, 1.769893, 2.252637") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01947193, 0.02805212, 0.03663088, 0.05444922, 0.07228166, 0.1079157, 0.1820322, 0.2561418, 0.4042195, 0.7128637, 1.021001, 1.638356", \
                  "0.02118219, 0.02859413, 0.03660955, 0.05444756, 0.07228204, 0.1079209, 0.1820471, 0.2561053, 0.4043143, 0.712895, 1.021127, 1.638365", \
                  "0.02606723, 0.0321612, 0.03908964, 0.05508364, 0.07228468, 0.1079218, 0.1820275, 0.2560275, 0.4043968, 0.712687, 1.021327, 1.638389", \
                  "0.03421221, 0.04107404, 0.04669168, 0.06010917, 0.07525031, 0.1083726, 0.1820403, 0.2561323, 0.4043674, 0.7128986, 1.020972, 1.638206", \
                  "0.041088, 0.04889776, 0.05566392, 0.06780627, 0.08121174, 0.1116129, 0.1820607, 0.2561365, 0.404303, 0.7126589, 1.021398, 1.637566", \
                  "0.05312645, 0.06282507, 0.07100358, 0.08548196, 0.09785764, 0.1235804, 0.1868253, 0.2568988, 0.4042961, 0.7126478, 1.021084, 1.638396", \
                  "0.07029759, 0.08276655, 0.09324273, 0.1114169, 0.1267161, 0.1528615, 0.2062913, 0.2683546, 0.4060489, 0.7129493, 1.02136, 1.638039", \
                  "0.08517942, 0.09991984, 0.112352, 0.1338689, 0.1517575, 0.1818198, 0.2336515, 0.2888916, 0.4159544, 0.712853, 1.02147, 1.6378", \
                  "0.1113758, 0.1296974, 0.1452754, 0.1723859, 0.1950221, 0.2324965, 0.2938606, 0.3449598, 0.4543644, 0.7242506, 1.021919, 1.638164", \
                  "0.1503205, 0.1734204, 0.1930733, 0.2275337, 0.2564419, 0.304697, 0.3824339, 0.4450448, 0.5500167, 0.7812345, 1.049838, 1.63877", \
                  "0.1854933, 0.2124098, 0.2353799, 0.2756356, 0.3097215, 0.3665911, 0.4589762, 0.532393, 0.6526153, 0.8667242, 1.109185, 1.658615", \
                  "0.2499254, 0.2828723, 0.3110997, 0.3609242, 0.4031179, 0.4740182, 0.5901387, 0.6829218, 0.832216, 1.072792, 1.282933, 1.765964") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02610218, 0.03085141, 0.03546476, 0.04485203, 0.05408571, 0.0723413, 0.1099496, 0.1475633, 0.2225053, 0.3799731, 0.5368634, 0.8508727", \
                  "0.03550734, 0.04022965, 0.04486531, 0.05431811, 0.06362441, 0.08200672, 0.1198339, 0.1573754, 0.2323094, 0.3879884, 0.5454065, 0.8594654", \
                  "0.04376471, 0.04954029, 0.05445406, 0.06391379, 0.07323439, 0.09166747, 0.129598, 0.1673229, 0.2422923, 0.3977462, 0.5539333, 0.8687374", \
                  "0.05448281, 0.0620813, 0.06860276, 0.08008339, 0.08974078, 0.1081994, 0.1462265, 0.184028, 0.2592449, 0.4152069, 0.5705592, 0.884786", \
                  "0.06285477, 0.07199082, 0.07987621, 0.0936918, 0.1052905, 0.1247502, 0.1628088, 0.2006305, 0.276041, 0.4322332, 0.5879645, 0.8999655", \
                  "0.07581544, 0.08751944, 0.0976612, 0.1155252, 0.1305363, 0.1554421, 0.1960599, 0.2339579, 0.3093594, 0.4660049, 0.6220083, 0.9329884", \
                  "0.0917302, 0.1068464, 0.1200292, 0.1434692, 0.1632736, 0.196164, 0.2489907, 0.290675, 0.3663412, 0.5230536, 0.6794645, 0.9914173", \
                  "0.1035678, 0.1213795, 0.1370297, 0.1649535, 0.1887112, 0.2283664, 0.2921497, 0.3424408, 0.4232097, 0.5800286, 0.7366595, 1.049323", \
                  "0.1209183, 0.1430123, 0.1625442, 0.1976521, 0.2277643, 0.2785131, 0.3609282, 0.4259544, 0.5291178, 0.6940538, 0.8507906, 1.163773", \
                  "0.1405474, 0.168224, 0.1927527, 0.2372163, 0.2755678, 0.3408722, 0.4483793, 0.5341077, 0.6704585, 0.8805292, 1.044802, 1.358248", \
                  "0.1538018, 0.1858205, 0.21433, 0.2661258, 0.3110284, 0.3878528, 0.5154427, 0.6180328, 0.782374, 1.036174, 1.231202, 1.552595", \
                  "0.1701765, 0.2092044, 0.2440184, 0.3075051, 0.3627862, 0.4578965, 0.617296, 0.7469838, 0.9572219, 1.285272, 1.537784, 1.932187") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01823898, 0.0246031, 0.0309533, 0.04416905, 0.05737725, 0.08377369, 0.1386399, 0.1934721, 0.3030779, 0.5308219, 0.7592783, 1.214473", \
                  "0.02040652, 0.02582397, 0.03154484, 0.04420301, 0.05734452, 0.08374492, 0.1386478, 0.1934533, 0.3029267, 0.5312122, 0.7592721, 1.214486", \
                  "0.0254805, 0.02990141, 0.03484861, 0.04604244, 0.05817882, 0.08374805, 0.1386452, 0.1933285, 0.3031187, 0.5310256, 0.7592325, 1.214175", \
                  "0.03407002, 0.03926288, 0.0436104, 0.05287537, 0.06327016, 0.08618143, 0.1386631, 0.1933756, 0.3030795, 0.5311753, 0.7591986, 1.215311", \
                  "0.04152163, 0.04764465, 0.0528716, 0.06208465, 0.07113377, 0.09166415, 0.1404616, 0.1935333, 0.3029715, 0.5308824, 0.7591781, 1.214939", \
                  "0.05443471, 0.06232421, 0.06899992, 0.08054782, 0.09035502, 0.107811, 0.1502059, 0.1984283, 0.3032681, 0.5307231, 0.7591321, 1.215113", \
                  "0.07275389, 0.08328005, 0.09212783, 0.1073012, 0.1198365, 0.140734, 0.1773522, 0.2184207, 0.3120981, 0.5312977, 0.7592366, 1.215214", \
                  "0.08837016, 0.1011469, 0.1118798, 0.1303215, 0.1455123, 0.1703911, 0.2108626, 0.2468383, 0.3312319, 0.535723, 0.7593526, 1.214443", \
                  "0.1151334, 0.131663, 0.145604, 0.1696614, 0.1894254, 0.2217582, 0.2727901, 0.3136257, 0.385989, 0.5655293, 0.7705576, 1.21498", \
                  "0.1535162, 0.1751082, 0.1934165, 0.2251623, 0.2514628, 0.294484, 0.3621795, 0.4149336, 0.4993772, 0.6516404, 0.8303077, 1.23447", \
                  "0.1871753, 0.2128567, 0.2347626, 0.2727872, 0.3044359, 0.3564597, 0.4387473, 0.5026227, 0.6031726, 0.7621542, 0.9187872, 1.287161", \
                  "0.2471014, 0.279582, 0.3072903, 0.3555875, 0.396004, 0.4627964, 0.5695062, 0.6526996, 0.7832711, 0.9838797, 1.141508, 1.452879") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03505759, 0.04189291, 0.04857193, 0.0622349, 0.07572935, 0.1025756, 0.1580136, 0.2134306, 0.3242625, 0.5559393, 0.7873654, 1.25004", \
                  "0.04356745, 0.05039392, 0.057114, 0.07090464, 0.08454155, 0.1115709, 0.1674963, 0.2231296, 0.3335755, 0.5629447, 0.7960911, 1.258917", \
                  "0.05154997, 0.05855753, 0.06525988, 0.07906031, 0.09272591, 0.1198293, 0.1757983, 0.2315499, 0.3431624, 0.5728761, 0.8023524, 1.26463", \
                  "0.06220931, 0.07076655, 0.07848255, 0.09282788, 0.1065094, 0.1336615, 0.1897538, 0.2455948, 0.3569024, 0.5876805, 0.8171944, 1.281614", \
                  "0.07092005, 0.08082191, 0.08958552, 0.1057709, 0.1202353, 0.147439, 0.2036063, 0.2594815, 0.3709164, 0.6021195, 0.8331168, 1.291311", \
                  "0.08467231, 0.09722443, 0.1080848, 0.1275983, 0.144652, 0.1748114, 0.2313218, 0.2873181, 0.398886, 0.6304198, 0.8614625, 1.322992", \
                  "0.1016557, 0.1182563, 0.1324468, 0.1574009, 0.1786133, 0.2149979, 0.2782805, 0.3347485, 0.4464926, 0.6782778, 0.9096643, 1.371765", \
                  "0.1144878, 0.1345215, 0.1515772, 0.1814165, 0.2065328, 0.2488866, 0.3205503, 0.3817541, 0.4941537, 0.7261872, 0.9576647, 1.420136", \
                  "0.1347391, 0.1601201, 0.181818, 0.2197922, 0.251677, 0.3048567, 0.392365, 0.4646881, 0.5887177, 0.8217955, 1.053558, 1.516494", \
                  "0.1627263, 0.1945699, 0.2219852, 0.2703489, 0.311217, 0.3795345, 0.4908418, 0.580753, 0.7300085, 0.9843605, 1.216733, 1.680077", \
                  "0.1865268, 0.2233699, 0.2551887, 0.3115927, 0.3594593, 0.4398988, 0.5714361, 0.6770364, 0.8497962, 1.136045, 1.379553, 1.843624", \
                  "0.2259266, 0.2709336, 0.3099803, 0.3793422, 0.4384305, 0.5382324, 0.7025518, 0.8349021, 1.04967, 1.395754, 1.68016, 2.169912") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01947765, 0.02806465, 0.03663019, 0.05443798, 0.07227683, 0.1079157, 0.1819992, 0.2560568, 0.4043546, 0.712871, 1.021153, 1.637912", \
                  "0.01961496, 0.02808703, 0.03663965, 0.05443134, 0.07227666, 0.1079216, 0.1819482, 0.2561324, 0.4044027, 0.712899, 1.020949, 1.63834", \
                  "0.02182161, 0.02944094, 0.03736582, 0.05450979, 0.07227736, 0.1079209, 0.1820124, 0.2561632, 0.4042614, 0.7128205, 1.021379, 1.638336", \
                  "0.02713285, 0.03445421, 0.04149556, 0.05719523, 0.07365331, 0.107962, 0.1820309, 0.2560593, 0.4042385, 0.7128454, 1.02089, 1.638312", \
                  "0.03224391, 0.04006231, 0.04740845, 0.06187798, 0.07731152, 0.1099622, 0.1820463, 0.2561802, 0.4041923, 0.7127636, 1.021363, 1.637677", \
                  "0.04241125, 0.05101947, 0.05892776, 0.0740772, 0.08832748, 0.1177875, 0.185216, 0.2567256, 0.4043242, 0.7126858, 1.021038, 1.638382", \
                  "0.05892549, 0.06892302, 0.07785416, 0.09449298, 0.1098293, 0.1384557, 0.1985008, 0.264783, 0.4057367, 0.7129221, 1.021406, 1.6381", \
                  "0.07438781, 0.08561022, 0.09555853, 0.1138767, 0.1302711, 0.1603731, 0.2183349, 0.2792396, 0.4132991, 0.7129813, 1.021465, 1.637546", \
                  "0.1023995, 0.1158058, 0.127637, 0.1491939, 0.1681755, 0.2017228, 0.2633438, 0.3207235, 0.4407776, 0.7224647, 1.021816, 1.638431", \
                  "0.1424903, 0.1594592, 0.1744662, 0.2014146, 0.2246714, 0.264883, 0.3348697, 0.3969679, 0.5124534, 0.7645941, 1.044075, 1.639479", \
                  "0.1764163, 0.1966878, 0.2145734, 0.2465279, 0.2740185, 0.3207214, 0.4000617, 0.4679104, 0.5896047, 0.8281891, 1.089094, 1.657899", \
                  "0.2362684, 0.2615993, 0.2840374, 0.3245549, 0.3594096, 0.417992, 0.5153805, 0.5956009, 0.7334874, 0.9826129, 1.218041, 1.736298") ;
        }
      }
    }
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003604608 ;
      rise_capacitance : 0.003603958 ;
      fall_capacitance : 0.003604608 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003748983 ;
      rise_capacitance : 0.003748308 ;
      fall_capacitance : 0.003748983 ;
    }
    pin (Y) {
      direction : output ;
      function : "!(A|B)" ;
      max_capacitance : 0.3 ;
      timing () {
        related_pin : "A" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.04383732, 0.05338174, 0.06276853, 0.08204654, 0.1011387, 0.1390446, 0.2175097, 0.2959941, 0.4528916, 0.7796069, 1.106255, 1.759365", \
                  "0.05225778, 0.06172104, 0.07109306, 0.09042541, 0.1096121, 0.1477257, 0.2266064, 0.3050221, 0.4616387, 0.7868298, 1.114708, 1.76805", \
                  "0.05997611, 0.06939175, 0.07871865, 0.09800282, 0.1171898, 0.1553561, 0.2343211, 0.3130574, 0.4704434, 0.7956737, 1.120769, 1.773747", \
                  "0.07043065, 0.08132847, 0.09107723, 0.1103273, 0.1294791, 0.1676344, 0.2466697, 0.3254606, 0.4826685, 0.8090286, 1.13399, 1.787657", \
                  "0.07839801, 0.09058772, 0.1016306, 0.1223418, 0.141497, 0.1796336, 0.2586989, 0.3375295, 0.4948296, 0.8216286, 1.148566, 1.79716", \
                  "0.09053657, 0.1053447, 0.1184364, 0.1426081, 0.164305, 0.2035229, 0.2826209, 0.3614952, 0.5188806, 0.8458087, 1.172432, 1.824777", \
                  "0.1044989, 0.1234372, 0.1398773, 0.169438, 0.1952683, 0.2409002, 0.3233226, 0.4022806, 0.559798, 0.8868995, 1.21371, 1.866611", \
                  "0.1142099, 0.1366636, 0.1560447, 0.1905654, 0.2202821, 0.2718283, 0.3626099, 0.4430777, 0.6007349, 0.9280146, 1.254857, 1.908022", \
                  "0.1283835, 0.1563807, 0.1805034, 0.2232854, 0.259818, 0.3221762, 0.4287326, 0.5200829, 0.6826225, 1.010226, 1.337273, 1.99077", \
                  "0.1472464, 0.1817675, 0.2116729, 0.2649115, 0.3104399, 0.3878832, 0.518036, 0.6267778, 0.8139097, 1.150395, 1.477722, 2.13144", \
                  "0.1629301, 0.2024431, 0.2367383, 0.2979669, 0.350489, 0.439965, 0.5900756, 0.7143403, 0.9246948, 1.28936, 1.61827, 2.272201", \
                  "0.1867983, 0.2344681, 0.2759446, 0.3501526, 0.4138684, 0.522638, 0.7052294, 0.8557744, 1.107413, 1.531384, 1.893869, 2.553867") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02888366, 0.04157341, 0.05424368, 0.08063469, 0.1069796, 0.1597178, 0.2693569, 0.3789405, 0.5982946, 1.05469, 1.511006, 2.423355", \
                  "0.02894205, 0.04159073, 0.05425667, 0.08061616, 0.1069985, 0.1597185, 0.2693404, 0.3789684, 0.5983051, 1.054704, 1.511006, 2.423897", \
                  "0.03029443, 0.04209515, 0.05438289, 0.08064149, 0.107002, 0.1596834, 0.269386, 0.3789789, 0.5983286, 1.05445, 1.510909, 2.423886", \
                  "0.03558104, 0.04624689, 0.05754028, 0.0820628, 0.1073515, 0.159701, 0.2693311, 0.3790459, 0.5983454, 1.054733, 1.51103, 2.423844", \
                  "0.04093329, 0.05225188, 0.06258933, 0.08575839, 0.110023, 0.1603927, 0.2693792, 0.3790417, 0.5983433, 1.054649, 1.511078, 2.423725", \
                  "0.05115124, 0.06322346, 0.07462777, 0.09684614, 0.1189577, 0.1661481, 0.2704718, 0.379059, 0.598308, 1.054735, 1.511108, 2.423658", \
                  "0.06807205, 0.08139135, 0.09370931, 0.1176319, 0.1402238, 0.1833542, 0.2802257, 0.3832081, 0.5983655, 1.054736, 1.510897, 2.42376", \
                  "0.08411364, 0.09855444, 0.1118293, 0.1372162, 0.1608068, 0.2053905, 0.2960721, 0.3941844, 0.6018493, 1.054731, 1.511141, 2.423806", \
                  "0.1136672, 0.1298813, 0.1448615, 0.1732478, 0.1991919, 0.2471311, 0.3387504, 0.4280999, 0.6220276, 1.057566, 1.511165, 2.423919", \
                  "0.1560021, 0.1753782, 0.1931235, 0.2265276, 0.2566133, 0.3108658, 0.4108261, 0.5028348, 0.6807125, 1.086831, 1.520062, 2.423982", \
                  "0.1912874, 0.2136997, 0.2342133, 0.2723442, 0.3063694, 0.3670051, 0.4760305, 0.5740402, 0.7556754, 1.137192, 1.55182, 2.428884", \
                  "0.2530046, 0.2800266, 0.3048584, 0.3512408, 0.39232, 0.4645528, 0.5914416, 0.7019784, 0.8998556, 1.273687, 1.654897, 2.481516") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02326657, 0.02719459, 0.03096804, 0.03857171, 0.04599698, 0.06060352, 0.09054008, 0.1205217, 0.1800826, 0.3056756, 0.4304916, 0.6805429", \
                  "0.03321461, 0.03713087, 0.04089939, 0.04855565, 0.0560476, 0.07077468, 0.1009258, 0.1308274, 0.1902991, 0.3137501, 0.4394138, 0.6895297", \
                  "0.04161164, 0.04663914, 0.05092941, 0.0586672, 0.06616696, 0.08092491, 0.1111976, 0.1412301, 0.2007837, 0.3242326, 0.4480992, 0.6977524", \
                  "0.0529119, 0.05954882, 0.0652379, 0.07516322, 0.08348978, 0.09832881, 0.1286661, 0.158759, 0.2186389, 0.3424112, 0.4657924, 0.7122366", \
                  "0.06200093, 0.07001905, 0.0769123, 0.08893725, 0.099018, 0.1157137, 0.1460982, 0.1762318, 0.2361943, 0.3603392, 0.4838583, 0.729735", \
                  "0.07656547, 0.08692165, 0.09583768, 0.111503, 0.1246264, 0.1462824, 0.181065, 0.2112337, 0.2712682, 0.3956731, 0.5197635, 0.7664257", \
                  "0.09530994, 0.1088187, 0.120564, 0.1413131, 0.1587688, 0.1876703, 0.2337546, 0.2699587, 0.331029, 0.4556241, 0.5799687, 0.8279347", \
                  "0.1099156, 0.1260019, 0.1400466, 0.1650135, 0.1861005, 0.2211603, 0.2771824, 0.3211001, 0.3906828, 0.5154508, 0.6398794, 0.8882209", \
                  "0.1325561, 0.1527973, 0.170576, 0.2024327, 0.2295353, 0.274887, 0.3479366, 0.4051976, 0.4956733, 0.635102, 0.7594425, 1.008114", \
                  "0.1608533, 0.1865431, 0.2091618, 0.2500277, 0.2851178, 0.3444043, 0.4408682, 0.5172058, 0.6376224, 0.8218835, 0.9629643, 1.212135", \
                  "0.1824175, 0.2123664, 0.2389154, 0.2869476, 0.3284769, 0.3988517, 0.5146012, 0.6066851, 0.7528864, 0.9766678, 1.147635, 1.416298", \
                  "0.2148816, 0.2516832, 0.2844626, 0.3440545, 0.395702, 0.4840474, 0.6306847, 0.7487391, 0.9381049, 1.229903, 1.452538, 1.798043") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01405824, 0.0188997, 0.02365301, 0.03348598, 0.04329731, 0.06290309, 0.1036696, 0.14442, 0.2259498, 0.3953069, 0.5650472, 0.9028424", \
                  "0.01637331, 0.02027788, 0.02442618, 0.03363228, 0.04326536, 0.06287463, 0.1036783, 0.1444353, 0.225832, 0.3951022, 0.5650164, 0.9028962", \
                  "0.02121599, 0.02440267, 0.02780713, 0.03582084, 0.04442716, 0.06301745, 0.1037003, 0.1442891, 0.2259528, 0.3954405, 0.5647181, 0.902928", \
                  "0.02890394, 0.03295198, 0.0363981, 0.04281386, 0.05005683, 0.06625616, 0.1039184, 0.1442578, 0.225941, 0.3954732, 0.565089, 0.9037865", \
                  "0.03582407, 0.04064275, 0.04473986, 0.05194332, 0.05810282, 0.07227823, 0.1067671, 0.1452097, 0.2256878, 0.3951704, 0.5649443, 0.9041202", \
                  "0.04811518, 0.05440322, 0.05966585, 0.06874495, 0.07634556, 0.08905388, 0.1178941, 0.151681, 0.2271506, 0.3952107, 0.5650054, 0.9038186", \
                  "0.0660463, 0.07458807, 0.08166974, 0.09369551, 0.1036009, 0.1198278, 0.1464226, 0.1739658, 0.2392662, 0.3962275, 0.5649425, 0.9041435", \
                  "0.08165843, 0.09219414, 0.1009113, 0.1156808, 0.1277143, 0.1472273, 0.1785707, 0.2037622, 0.2604244, 0.4049502, 0.5663135, 0.9031402", \
                  "0.1088199, 0.1228102, 0.1343947, 0.153991, 0.1699645, 0.1956263, 0.2357311, 0.2672023, 0.318312, 0.4395036, 0.5837562, 0.9048233", \
                  "0.1483419, 0.1671179, 0.1828062, 0.2094307, 0.2310948, 0.2658968, 0.3197748, 0.361223, 0.4262823, 0.5331507, 0.6518422, 0.9342593", \
                  "0.183127, 0.2060033, 0.2251066, 0.2576909, 0.2842307, 0.3270485, 0.3932499, 0.4439225, 0.5227639, 0.6450809, 0.7488254, 0.9965324", \
                  "0.2452939, 0.2748604, 0.2997605, 0.342295, 0.3771667, 0.4336269, 0.5212074, 0.5884648, 0.6920355, 0.8481559, 0.9697147, 1.178869") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03514095, 0.04500324, 0.05461469, 0.07418811, 0.09345016, 0.1315449, 0.2101547, 0.2886271, 0.445512, 0.7723257, 1.098994, 1.752261", \
                  "0.04258542, 0.05216032, 0.06165476, 0.08120912, 0.1005656, 0.1389026, 0.2179137, 0.2964764, 0.4531626, 0.7791147, 1.106295, 1.759605", \
                  "0.0505292, 0.06019748, 0.06953722, 0.08893082, 0.1082264, 0.1465762, 0.2257301, 0.3044815, 0.4614298, 0.7872108, 1.113191, 1.766405", \
                  "0.06002248, 0.07275694, 0.08357504, 0.1027867, 0.1219171, 0.1601204, 0.2392869, 0.3181633, 0.4753771, 0.8015708, 1.127235, 1.780075", \
                  "0.0674391, 0.08233615, 0.09495111, 0.1170121, 0.1359965, 0.1740068, 0.2530473, 0.331894, 0.4892317, 0.8156352, 1.1416, 1.792333", \
                  "0.07896578, 0.09735734, 0.1130034, 0.1403397, 0.1633548, 0.2024423, 0.2811006, 0.3598193, 0.5170991, 0.8438294, 1.170062, 1.821322", \
                  "0.09356553, 0.1163098, 0.1358733, 0.1703364, 0.1993951, 0.2480793, 0.3297819, 0.408122, 0.5650784, 0.8917855, 1.218276, 1.870454", \
                  "0.1050071, 0.131048, 0.1535973, 0.1936273, 0.2276211, 0.2846562, 0.378283, 0.4570959, 0.6136162, 0.9400041, 1.266422, 1.918841", \
                  "0.1229998, 0.1542002, 0.1813309, 0.229886, 0.271523, 0.3420888, 0.4583092, 0.5522543, 0.7116288, 1.037036, 1.363027, 2.015569", \
                  "0.1459608, 0.1838135, 0.2167979, 0.2760325, 0.3271682, 0.4147861, 0.5610623, 0.679817, 0.8736897, 1.204076, 1.529109, 2.180573", \
                  "0.1638027, 0.2069193, 0.244536, 0.3121746, 0.3706648, 0.4712486, 0.6408851, 0.7798078, 1.007002, 1.372274, 1.696448, 2.346773", \
                  "0.1914399, 0.2429392, 0.2878947, 0.3688432, 0.4389795, 0.5598486, 0.7652548, 0.9355642, 1.217078, 1.670155, 2.032206, 2.681259") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02884597, 0.0415662, 0.05425011, 0.08061807, 0.1069906, 0.1597182, 0.2693854, 0.379044, 0.5982711, 1.054551, 1.511052, 2.423784", \
                  "0.02985013, 0.04150243, 0.05423792, 0.08062627, 0.1070039, 0.1596876, 0.2693267, 0.3790413, 0.5982505, 1.05459, 1.511117, 2.423769", \
                  "0.03452785, 0.04454907, 0.05561075, 0.08058709, 0.1069957, 0.1597199, 0.2693804, 0.3790399, 0.598314, 1.054621, 1.510766, 2.423505", \
                  "0.04446375, 0.05301693, 0.06238197, 0.0843401, 0.1082845, 0.1596807, 0.2693909, 0.3789512, 0.5982946, 1.054638, 1.511102, 2.423694", \
                  "0.05134877, 0.06268461, 0.07139571, 0.09102435, 0.1130377, 0.1611065, 0.2693647, 0.3790256, 0.5982755, 1.054714, 1.510959, 2.423667", \
                  "0.06355886, 0.07703194, 0.08860589, 0.1087541, 0.127736, 0.1704812, 0.2707736, 0.3790508, 0.5982719, 1.054731, 1.511096, 2.423588", \
                  "0.08082201, 0.09754968, 0.1118197, 0.1369681, 0.158588, 0.1965341, 0.2853511, 0.3845299, 0.5982783, 1.054766, 1.510772, 2.423803", \
                  "0.09567966, 0.1149452, 0.1315077, 0.16066, 0.1853652, 0.2277746, 0.3087652, 0.4001634, 0.6020324, 1.054746, 1.511148, 2.423876", \
                  "0.1217681, 0.1448964, 0.1649692, 0.2007272, 0.2310609, 0.2821988, 0.3681625, 0.4487251, 0.6298706, 1.056462, 1.510743, 2.4235", \
                  "0.1604892, 0.1886503, 0.2130481, 0.2568734, 0.294636, 0.3586085, 0.4643929, 0.5519491, 0.7124194, 1.095068, 1.519304, 2.423397", \
                  "0.1955055, 0.2275296, 0.2554462, 0.3054899, 0.3487192, 0.4228438, 0.5461438, 0.6465041, 0.814902, 1.165217, 1.560407, 2.426743", \
                  "0.2596339, 0.2978075, 0.3311703, 0.3910491, 0.4429488, 0.5323531, 0.6835808, 0.8072548, 1.010616, 1.353511, 1.704027, 2.492728") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02011333, 0.02397098, 0.02767392, 0.03515188, 0.04246906, 0.05694328, 0.0867466, 0.1165895, 0.1760987, 0.3014498, 0.4262599, 0.6762168", \
                  "0.0290686, 0.03374058, 0.03749821, 0.04505248, 0.05246548, 0.06708503, 0.0971359, 0.1269109, 0.1863362, 0.3097867, 0.4353449, 0.685366", \
                  "0.03562275, 0.041744, 0.0467356, 0.05507702, 0.06251172, 0.07718913, 0.1073535, 0.137312, 0.19683, 0.3201618, 0.4440476, 0.6936832", \
                  "0.04416049, 0.05235688, 0.05905357, 0.07028494, 0.07936459, 0.09446077, 0.1247301, 0.154792, 0.2145774, 0.3383662, 0.4616696, 0.7081844", \
                  "0.05084979, 0.06079072, 0.06895366, 0.08263835, 0.09371581, 0.1115167, 0.1420734, 0.1721781, 0.2321295, 0.3562283, 0.4797648, 0.725622", \
                  "0.06128209, 0.0741347, 0.08474573, 0.102646, 0.1171478, 0.1404697, 0.1768295, 0.2070931, 0.2670766, 0.3915244, 0.5155652, 0.7622904", \
                  "0.07426002, 0.09104091, 0.1049926, 0.1287512, 0.1480823, 0.1793182, 0.2278077, 0.2651868, 0.326687, 0.4513563, 0.575709, 0.8236687", \
                  "0.08402916, 0.1040001, 0.1206832, 0.1492347, 0.1726296, 0.2105766, 0.2696054, 0.3149827, 0.3861632, 0.5110662, 0.6355668, 0.8839565", \
                  "0.09848393, 0.1236155, 0.1447455, 0.1811513, 0.2112078, 0.2603229, 0.33737, 0.3968345, 0.4893153, 0.6305952, 0.7550386, 1.003765", \
                  "0.1150504, 0.1469608, 0.1739745, 0.2208194, 0.2598073, 0.3240085, 0.4259444, 0.5051324, 0.6287485, 0.8159456, 0.9581843, 1.207658", \
                  "0.1263011, 0.1636167, 0.1953011, 0.2505725, 0.2967733, 0.3732787, 0.4956959, 0.5914075, 0.7417265, 0.9690964, 1.141775, 1.41167", \
                  "0.1404691, 0.186301, 0.2255194, 0.2942964, 0.352209, 0.4485754, 0.6043185, 0.7274195, 0.9221857, 1.219358, 1.444193, 1.79204") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.009899127, 0.01460391, 0.01928358, 0.02905678, 0.03885573, 0.05845261, 0.09911163, 0.139737, 0.2212672, 0.3907401, 0.5601281, 0.8981791", \
                  "0.01399109, 0.01707322, 0.02077667, 0.02946693, 0.03884735, 0.05836394, 0.09907772, 0.1398251, 0.2213275, 0.3906102, 0.5600672, 0.8981131", \
                  "0.01897604, 0.02230445, 0.02514919, 0.03225675, 0.04057854, 0.05871389, 0.09905055, 0.139906, 0.2211489, 0.3908081, 0.560114, 0.8983305", \
                  "0.02640129, 0.03066696, 0.03427032, 0.04048922, 0.0469505, 0.06241166, 0.0996152, 0.1398995, 0.2213554, 0.390544, 0.5603004, 0.8990576", \
                  "0.0330029, 0.03816976, 0.04244731, 0.04981682, 0.05595994, 0.06902054, 0.1025491, 0.1408191, 0.2212945, 0.3906761, 0.5599356, 0.8992748", \
                  "0.04467089, 0.051508, 0.05705434, 0.06642626, 0.07412335, 0.08697602, 0.1143023, 0.1477473, 0.2225899, 0.3903084, 0.5603317, 0.898703", \
                  "0.0617242, 0.07098984, 0.07851588, 0.09100468, 0.1011424, 0.1176561, 0.1442717, 0.1706891, 0.2349912, 0.3916971, 0.5603086, 0.8993503", \
                  "0.07677482, 0.0881044, 0.09731217, 0.1126526, 0.1249998, 0.1448358, 0.1762649, 0.2016266, 0.2568085, 0.4005687, 0.561827, 0.897942", \
                  "0.1034537, 0.1182664, 0.1303614, 0.1505883, 0.1668544, 0.1929314, 0.2333833, 0.2650591, 0.3160939, 0.436112, 0.5796497, 0.8998499", \
                  "0.1432098, 0.1627905, 0.1789326, 0.2060641, 0.2279921, 0.2631314, 0.3171613, 0.3586682, 0.4242804, 0.5303985, 0.6477264, 0.9300878", \
                  "0.1790869, 0.2026417, 0.2220649, 0.2550339, 0.2817125, 0.3246458, 0.3909133, 0.4414135, 0.5203759, 0.642569, 0.745966, 0.9923505", \
                  "0.2447123, 0.274565, 0.2995238, 0.342163, 0.3769422, 0.4329988, 0.5199816, 0.5866167, 0.6898747, 0.8460052, 0.9676754, 1.176038") ;
        }
      }
    }
  }
}

/* Generated file, written by btikit char --corner tt_1p20V_125C --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 --out liberty/sample/tt_1p20V_125C.lib */
library (btikit_sg13g2_tt_1p20V_125C) {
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
  nom_temperature : 125 ;
  nom_voltage : 1.2 ;
  operating_conditions (tt_1p20V_125C) {
    process : 1 ;
    temperature : 125 ;
    voltage : 1.2 ;
  }
  default_operating_conditions : tt_1p20V_125C ;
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
      capacitance : 0.003745825 ;
      rise_capacitance : 0.003745217 ;
      fall_capacitance : 0.003745825 ;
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
          values ("0.01919335, 0.02406962, 0.02884537, 0.03858152, 0.04816412, 0.06713498, 0.1063129, 0.1453646, 0.2233449, 0.3854374, 0.5474379, 0.8715602", \
                  "0.02626422, 0.03256096, 0.03743658, 0.04708143, 0.05666397, 0.07568637, 0.1149674, 0.1540879, 0.2321685, 0.3944177, 0.5565515, 0.8805959", \
                  "0.03075614, 0.03873304, 0.0451918, 0.05589623, 0.06542207, 0.08441072, 0.1237062, 0.1628543, 0.2409782, 0.4033119, 0.565513, 0.8897264", \
                  "0.03630394, 0.04647499, 0.05479968, 0.06884669, 0.08028748, 0.09952421, 0.1387591, 0.1779057, 0.2560514, 0.4184397, 0.5806967, 0.9050635", \
                  "0.04048092, 0.05236134, 0.06216478, 0.07882857, 0.0924587, 0.1146615, 0.1539108, 0.1930233, 0.271152, 0.4335453, 0.5958364, 0.9202627", \
                  "0.04675965, 0.06133356, 0.07345943, 0.0942928, 0.1115043, 0.1397003, 0.1844537, 0.2235066, 0.3015521, 0.4638963, 0.6261716, 0.9506472", \
                  "0.05419085, 0.07222929, 0.08733526, 0.1135087, 0.1353551, 0.1715394, 0.2295184, 0.2751728, 0.3536613, 0.5158264, 0.6780343, 1.002437", \
                  "0.05947244, 0.08024197, 0.0976963, 0.1280677, 0.1535509, 0.1960437, 0.2647888, 0.3191843, 0.4059321, 0.5679834, 0.7300687, 1.054353", \
                  "0.06668712, 0.0917711, 0.1129427, 0.1499545, 0.1811798, 0.2336174, 0.3194954, 0.3882249, 0.4983575, 0.6725901, 0.8344911, 1.158477", \
                  "0.07376741, 0.1043595, 0.130315, 0.1758981, 0.2145326, 0.2797707, 0.3876655, 0.4750431, 0.6166798, 0.8391672, 1.012849, 1.336544", \
                  "0.07749496, 0.1123359, 0.1420318, 0.1943654, 0.2388507, 0.3141973, 0.4394373, 0.5414676, 0.7081493, 0.9724319, 1.178951, 1.515072", \
                  "0.07996516, 0.1212519, 0.1567398, 0.2196592, 0.2733873, 0.3647468, 0.5174584, 0.6426652, 0.8488606, 1.18028, 1.441942, 1.857664") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01170583, 0.01794069, 0.02455385, 0.03832808, 0.05210307, 0.07965396, 0.1369731, 0.1942909, 0.3089334, 0.5474997, 0.7860917, 1.26324", \
                  "0.01776426, 0.02186311, 0.02692897, 0.03895547, 0.05210433, 0.07965207, 0.1369701, 0.1942891, 0.3089375, 0.5475164, 0.7860944, 1.263205", \
                  "0.02288181, 0.0282699, 0.03232811, 0.04256785, 0.05423893, 0.07985761, 0.1369752, 0.1942909, 0.3089289, 0.547505, 0.7860932, 1.263257", \
                  "0.02993895, 0.03681515, 0.04245497, 0.05186569, 0.06164597, 0.08411687, 0.1372576, 0.1942929, 0.3089363, 0.5475176, 0.7860979, 1.263251", \
                  "0.03599792, 0.04410267, 0.05075795, 0.06210935, 0.07134355, 0.09135511, 0.1403944, 0.1946487, 0.3089387, 0.5475113, 0.786083, 1.263244", \
                  "0.0465939, 0.05665206, 0.06497328, 0.07919387, 0.09093015, 0.110287, 0.1528373, 0.2017162, 0.3094152, 0.5475188, 0.7860984, 1.263222", \
                  "0.06216597, 0.07480573, 0.08529319, 0.1033464, 0.1183276, 0.1430492, 0.1835836, 0.2255756, 0.3215506, 0.5476263, 0.7860924, 1.263261", \
                  "0.07605763, 0.09078729, 0.1030282, 0.1241302, 0.1417214, 0.1708798, 0.2179817, 0.2569893, 0.3438016, 0.5545369, 0.7860912, 1.263239", \
                  "0.1011726, 0.1192544, 0.1343419, 0.160401, 0.1821656, 0.2184585, 0.2774204, 0.3245146, 0.4038403, 0.5899655, 0.8015111, 1.263237", \
                  "0.1398338, 0.1621887, 0.1810047, 0.2136542, 0.2409861, 0.2866369, 0.3613776, 0.4214449, 0.5185267, 0.685116, 0.8700318, 1.287977", \
                  "0.175918, 0.2014875, 0.2232152, 0.261134, 0.2929747, 0.3462339, 0.4335699, 0.5041351, 0.6186042, 0.8005979, 0.9669824, 1.349317", \
                  "0.2445232, 0.2746277, 0.3007646, 0.346938, 0.3859997, 0.4516073, 0.5594495, 0.6467932, 0.7895238, 1.017022, 1.197187, 1.531271") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01826034, 0.02245598, 0.02652836, 0.03478981, 0.04290583, 0.05896366, 0.09212586, 0.1251842, 0.1911985, 0.3283991, 0.4655341, 0.7398643", \
                  "0.02543867, 0.0310668, 0.03550217, 0.04371365, 0.05184656, 0.06796447, 0.1012205, 0.1343398, 0.2004411, 0.3378047, 0.4750583, 0.7493576", \
                  "0.03029361, 0.03746256, 0.04325854, 0.05294351, 0.06102686, 0.07711668, 0.1103874, 0.1435308, 0.209667, 0.3471027, 0.4844259, 0.7588938", \
                  "0.03651274, 0.04573698, 0.05325717, 0.06590761, 0.07617431, 0.09297109, 0.1261675, 0.1593003, 0.2254523, 0.3629254, 0.5002982, 0.7749142", \
                  "0.04136652, 0.05222928, 0.06113921, 0.07621402, 0.08850099, 0.108438, 0.1420601, 0.1751426, 0.2412649, 0.3787231, 0.5161199, 0.7907915", \
                  "0.0489919, 0.06247587, 0.07361523, 0.09261842, 0.1082293, 0.1336957, 0.1739405, 0.2071098, 0.2730836, 0.4104571, 0.5478325, 0.8225326", \
                  "0.05868497, 0.07557821, 0.08962519, 0.113772, 0.1337744, 0.1666888, 0.2190996, 0.2601728, 0.3277389, 0.4647974, 0.6020465, 0.8766549", \
                  "0.0662068, 0.08580051, 0.1021593, 0.1304047, 0.1539156, 0.1928188, 0.2552363, 0.3043646, 0.3823364, 0.5194369, 0.6564847, 0.9309076", \
                  "0.07788052, 0.1017443, 0.1217762, 0.1565566, 0.1856763, 0.2341772, 0.3127831, 0.3752135, 0.474754, 0.6293348, 0.7658852, 1.039769", \
                  "0.09253883, 0.1218558, 0.1466223, 0.1898744, 0.2262929, 0.2873222, 0.3871573, 0.4672249, 0.5960499, 0.7970804, 0.9528903, 1.226313", \
                  "0.1038392, 0.1373707, 0.1658385, 0.2157666, 0.2579679, 0.3289581, 0.4457284, 0.5399104, 0.692401, 0.9321462, 1.118483, 1.413907", \
                  "0.121436, 0.1613898, 0.1955933, 0.2559912, 0.3073318, 0.394145, 0.5379385, 0.6547156, 0.8452128, 1.147989, 1.385302, 1.760521") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.009253296, 0.01408223, 0.01932753, 0.03025, 0.04117565, 0.0630231, 0.1084807, 0.1539374, 0.2448516, 0.4340441, 0.623248, 1.001629", \
                  "0.01474374, 0.01801294, 0.02181966, 0.0310679, 0.04126588, 0.06302284, 0.1084764, 0.1539355, 0.2448449, 0.434035, 0.6232484, 1.001628", \
                  "0.01951679, 0.02384361, 0.02724216, 0.03479766, 0.04367914, 0.0634902, 0.1084776, 0.1539302, 0.2448496, 0.4340525, 0.6232485, 1.001644", \
                  "0.02646071, 0.0320839, 0.03662828, 0.04429918, 0.05134435, 0.06821149, 0.1091749, 0.1539374, 0.2448499, 0.4340451, 0.623216, 1.001646", \
                  "0.03251368, 0.03923873, 0.04466284, 0.05379278, 0.06130822, 0.07578356, 0.1129108, 0.1548427, 0.244849, 0.4340358, 0.623252, 1.001648", \
                  "0.04319357, 0.05175786, 0.05867165, 0.07028167, 0.07974314, 0.09528111, 0.1262477, 0.163159, 0.2461893, 0.4340531, 0.6232398, 1.001651", \
                  "0.0590063, 0.07009109, 0.07904774, 0.09410425, 0.1063735, 0.1263765, 0.1583844, 0.1885317, 0.2605404, 0.4349568, 0.6232288, 1.001631", \
                  "0.07316581, 0.08633641, 0.0969958, 0.1149222, 0.129542, 0.1533781, 0.1912969, 0.2214212, 0.2844363, 0.4445699, 0.6239964, 1.001625", \
                  "0.09881766, 0.1154074, 0.1288889, 0.1516039, 0.1701399, 0.2004024, 0.2485187, 0.2864433, 0.3475332, 0.4838581, 0.6446834, 1.002295", \
                  "0.1383344, 0.1593876, 0.1766581, 0.2059129, 0.2298404, 0.2689266, 0.3311566, 0.3802227, 0.4585416, 0.584412, 0.7195243, 1.03615", \
                  "0.1751728, 0.1996661, 0.2199594, 0.2545485, 0.2829446, 0.3293954, 0.4034014, 0.4617816, 0.555015, 0.7009373, 0.8218766, 1.104289", \
                  "0.2450895, 0.2745616, 0.2995229, 0.3426427, 0.378334, 0.437004, 0.5307107, 0.6046701, 0.7229028, 0.9076847, 1.052046, 1.297337") ;
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576 ;
    pin (A) {
      direction : input ;
      capacitance : 0.0037457 ;
      rise_capacitance : 0.0037457 ;
      fall_capacitance : 0.003745667 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003685225 ;
      rise_capacitance : 0.003685225 ;
      fall_capacitance : 0.003646092 ;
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
          values ("0.02211899, 0.02704068, 0.03182715, 0.0415582, 0.05113185, 0.07008708, 0.1092479, 0.1482884, 0.2262612, 0.3883573, 0.5503764, 0.8745383", \
                  "0.03006592, 0.03556903, 0.04029724, 0.05002632, 0.05964177, 0.0786819, 0.1179575, 0.1570699, 0.2351354, 0.3973753, 0.5595011, 0.8835594", \
                  "0.03539114, 0.04257149, 0.04856433, 0.05873555, 0.06833102, 0.08737867, 0.1267, 0.1658511, 0.2439681, 0.4062805, 0.5684744, 0.8926839", \
                  "0.04191138, 0.05113578, 0.05890514, 0.07226809, 0.08329515, 0.1023935, 0.1417185, 0.1808871, 0.2590461, 0.4214266, 0.5836755, 0.9080277", \
                  "0.04674185, 0.05758353, 0.06677475, 0.08269013, 0.09586898, 0.1174903, 0.1567999, 0.1959645, 0.2741286, 0.4365327, 0.5988148, 0.9232289", \
                  "0.0538112, 0.06723576, 0.07868687, 0.09870572, 0.1154301, 0.1430369, 0.1871701, 0.2263231, 0.3044521, 0.4668443, 0.6291401, 0.9536072", \
                  "0.06172299, 0.07852605, 0.09292865, 0.118269, 0.1396292, 0.1752348, 0.2325848, 0.2778728, 0.3563833, 0.5186818, 0.6809214, 1.005371", \
                  "0.06687931, 0.08638007, 0.1031393, 0.132724, 0.1577663, 0.1997493, 0.26795, 0.3220314, 0.4084133, 0.570692, 0.7328496, 1.057211", \
                  "0.07285946, 0.09667099, 0.1172031, 0.153581, 0.1845188, 0.2366752, 0.3222991, 0.3908856, 0.5008102, 0.6749138, 0.8369941, 1.161143", \
                  "0.07620535, 0.1056081, 0.1310599, 0.1763268, 0.2149707, 0.2804293, 0.3887529, 0.4764034, 0.6183326, 0.8409859, 1.014709, 1.338747", \
                  "0.07505969, 0.1088542, 0.1382025, 0.1905431, 0.2353386, 0.3114226, 0.437859, 0.5406787, 0.7082778, 0.9733884, 1.180219, 1.516689", \
                  "0.06589421, 0.1065171, 0.1419932, 0.2055586, 0.260172, 0.3532492, 0.5087135, 0.6358178, 0.8443951, 1.17825, 1.441086, 1.857888") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01489423, 0.021507, 0.02812097, 0.04189422, 0.05566836, 0.08321893, 0.1405395, 0.1978575, 0.3125018, 0.551078, 0.7896466, 1.266778", \
                  "0.01951585, 0.02424089, 0.029668, 0.04215918, 0.0556707, 0.08321979, 0.1405407, 0.1978599, 0.3124993, 0.5510741, 0.7896464, 1.266803", \
                  "0.02571767, 0.03005861, 0.03445442, 0.04521115, 0.05722439, 0.08326495, 0.1405374, 0.1978598, 0.3124964, 0.5510738, 0.7896472, 1.26681", \
                  "0.0338539, 0.03982224, 0.04493272, 0.05393198, 0.06404481, 0.0869876, 0.1406834, 0.1978569, 0.3124972, 0.5510745, 0.7896338, 1.266812", \
                  "0.04088843, 0.04792113, 0.05391741, 0.06447497, 0.07342615, 0.09385887, 0.143483, 0.1980829, 0.312504, 0.551072, 0.7896521, 1.266812", \
                  "0.0532052, 0.06197174, 0.06946548, 0.08261262, 0.09370383, 0.1124609, 0.1554673, 0.2047021, 0.3128764, 0.5510638, 0.7896391, 1.266807", \
                  "0.0712677, 0.08237318, 0.09186013, 0.1085591, 0.1226497, 0.1462732, 0.1859947, 0.2281826, 0.3245485, 0.5511215, 0.7896435, 1.266805", \
                  "0.08727486, 0.1003389, 0.1114776, 0.131047, 0.1476036, 0.1753908, 0.2210143, 0.2596005, 0.3466031, 0.5577942, 0.7896629, 1.26679", \
                  "0.1158936, 0.1322062, 0.1461125, 0.1704772, 0.1910489, 0.2256392, 0.2824894, 0.3283911, 0.4068277, 0.5929953, 0.8047283, 1.266796", \
                  "0.1591486, 0.1797952, 0.1974632, 0.2284504, 0.2545516, 0.2983075, 0.3703303, 0.4285971, 0.5235291, 0.6885992, 0.8733005, 1.291285", \
                  "0.1987528, 0.2228292, 0.2435469, 0.2799801, 0.3107008, 0.3621351, 0.4465554, 0.5149482, 0.6265168, 0.805529, 0.9709633, 1.352751", \
                  "0.2724548, 0.3017618, 0.3272799, 0.3725335, 0.4108471, 0.4751036, 0.5802844, 0.6652218, 0.8041127, 1.026734, 1.204298, 1.536138") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03046469, 0.03814086, 0.04561366, 0.06082835, 0.07581144, 0.1054896, 0.1668166, 0.2279644, 0.3500921, 0.6040161, 0.8578664, 1.365586", \
                  "0.0378105, 0.0452618, 0.0526617, 0.06789105, 0.08294541, 0.1127641, 0.1742799, 0.235537, 0.3577995, 0.6119147, 0.8658629, 1.373592", \
                  "0.04461733, 0.05320775, 0.06043996, 0.07550784, 0.0905078, 0.1203192, 0.1818952, 0.2432052, 0.3655422, 0.6197486, 0.8737833, 1.381643", \
                  "0.05316692, 0.06382201, 0.07301931, 0.08919307, 0.1040023, 0.1336416, 0.1951424, 0.256461, 0.3788401, 0.6331184, 0.8872191, 1.395215", \
                  "0.06004509, 0.07232656, 0.08295749, 0.1018467, 0.117929, 0.1473188, 0.208615, 0.2698687, 0.3922166, 0.6465072, 0.9006266, 1.408684", \
                  "0.07126818, 0.08610339, 0.09900794, 0.1220475, 0.141757, 0.1752497, 0.2361818, 0.2971766, 0.4193101, 0.6734777, 0.9275751, 1.435652", \
                  "0.08638074, 0.1045024, 0.1203073, 0.1486705, 0.1730812, 0.2147006, 0.2842392, 0.3447435, 0.4662367, 0.7198995, 0.9738071, 1.481741", \
                  "0.09881565, 0.1195517, 0.1376542, 0.1701874, 0.1982707, 0.2463555, 0.3269559, 0.3931276, 0.5139177, 0.7668385, 1.020421, 1.528073", \
                  "0.1194415, 0.1443579, 0.1661285, 0.2052975, 0.2391711, 0.2973946, 0.3957124, 0.4767031, 0.6107849, 0.8619381, 1.114603, 1.62137", \
                  "0.1478587, 0.1782077, 0.2047625, 0.2525903, 0.293992, 0.3652731, 0.4862427, 0.5866278, 0.7534655, 1.026803, 1.277528, 1.782153", \
                  "0.1718614, 0.2064833, 0.2368244, 0.2915421, 0.3389459, 0.4206114, 0.5594136, 0.6749504, 0.8679345, 1.184094, 1.442802, 1.944899", \
                  "0.2130824, 0.2543639, 0.2906665, 0.3563107, 0.4132834, 0.5115497, 0.6787739, 0.8182466, 1.052242, 1.438676, 1.752481, 2.274777") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02215331, 0.03176011, 0.04135001, 0.06130096, 0.08124372, 0.1211196, 0.2040711, 0.287017, 0.4529115, 0.7981457, 1.143378, 1.833842", \
                  "0.02409822, 0.03239321, 0.04132829, 0.06129942, 0.08124243, 0.1211195, 0.2040696, 0.2870195, 0.4529106, 0.7981509, 1.143367, 1.83385", \
                  "0.02927933, 0.03627838, 0.04411441, 0.06199584, 0.08123475, 0.1211189, 0.2040729, 0.2870217, 0.4529094, 0.7981455, 1.143373, 1.83384", \
                  "0.03761672, 0.04563736, 0.05209486, 0.06749386, 0.08456848, 0.1215975, 0.2040733, 0.2870222, 0.4529073, 0.7981424, 1.143376, 1.833852", \
                  "0.0443882, 0.05342766, 0.06136659, 0.0754939, 0.09090539, 0.1251339, 0.2040665, 0.2870169, 0.4529093, 0.7981365, 1.143378, 1.833843", \
                  "0.05637677, 0.06715798, 0.07654605, 0.09348363, 0.107962, 0.1377909, 0.2092775, 0.2877156, 0.4529165, 0.7981508, 1.143376, 1.833845", \
                  "0.07408746, 0.08723803, 0.09865312, 0.1191415, 0.1368813, 0.1676228, 0.2296691, 0.3000275, 0.4544907, 0.7981393, 1.143376, 1.833851", \
                  "0.08988901, 0.1050023, 0.1180736, 0.1414915, 0.1617267, 0.1966215, 0.2575672, 0.3215738, 0.4652561, 0.798142, 1.143383, 1.83385", \
                  "0.1183082, 0.1366929, 0.1525176, 0.1807285, 0.2050335, 0.2468584, 0.3181553, 0.378539, 0.5053839, 0.8100977, 1.143604, 1.833844", \
                  "0.161487, 0.1842957, 0.2038986, 0.2386697, 0.2684593, 0.3195135, 0.4062732, 0.4788049, 0.6023087, 0.8703394, 1.173346, 1.834262", \
                  "0.2011404, 0.2275045, 0.2502007, 0.2904174, 0.324769, 0.3834045, 0.4826988, 0.565584, 0.7053971, 0.9577389, 1.235967, 1.85632", \
                  "0.2750798, 0.3069403, 0.334583, 0.3836987, 0.4256279, 0.4969109, 0.6167563, 0.716412, 0.8841025, 1.1651, 1.413451, 1.96775") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02620441, 0.03112496, 0.03590703, 0.04564592, 0.05523875, 0.07423719, 0.1134682, 0.1525564, 0.2305793, 0.392711, 0.5547064, 0.8788092", \
                  "0.03481673, 0.03968153, 0.04446707, 0.05423818, 0.0638638, 0.08291337, 0.12221, 0.1613418, 0.2394339, 0.4017032, 0.5638355, 0.8879025", \
                  "0.04191508, 0.04801106, 0.05326018, 0.06302015, 0.07264491, 0.09170124, 0.1310183, 0.170168, 0.2482922, 0.4106201, 0.572816, 0.8970205", \
                  "0.05079878, 0.05864846, 0.06547186, 0.07756729, 0.08777097, 0.1068359, 0.1461432, 0.1852945, 0.2634304, 0.4257909, 0.5880433, 0.9123788", \
                  "0.05755117, 0.06680708, 0.07489597, 0.0892922, 0.1015117, 0.1220062, 0.1613143, 0.2004507, 0.2785732, 0.440937, 0.6031957, 0.9275971", \
                  "0.06777066, 0.0792628, 0.08937553, 0.1075202, 0.1230148, 0.1490853, 0.1918176, 0.2309404, 0.3090095, 0.4713296, 0.6335827, 0.9580117", \
                  "0.08001599, 0.09438871, 0.1071114, 0.1301131, 0.149934, 0.183547, 0.2387156, 0.2828618, 0.3610953, 0.5232805, 0.6854756, 1.009851", \
                  "0.08888823, 0.1055318, 0.1203102, 0.1471365, 0.1703664, 0.2100059, 0.2755752, 0.3282351, 0.4132588, 0.5753995, 0.7374944, 1.061755", \
                  "0.1014163, 0.1216609, 0.1396923, 0.1725624, 0.2011738, 0.2503349, 0.3325731, 0.3992772, 0.5071276, 0.6798079, 0.8417892, 1.165803", \
                  "0.1146381, 0.1395414, 0.1617818, 0.2024543, 0.2379968, 0.2993931, 0.4031016, 0.4881775, 0.6272017, 0.8471224, 1.019754, 1.343602", \
                  "0.1225692, 0.1511524, 0.1767205, 0.2235623, 0.2645792, 0.3356208, 0.4562151, 0.5557389, 0.7196184, 0.9811754, 1.186322, 1.52172", \
                  "0.13031, 0.1646992, 0.1955283, 0.2521479, 0.3018503, 0.3881813, 0.5354663, 0.6577861, 0.8608726, 1.18943, 1.449729, 1.864061") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01969812, 0.02636654, 0.03301604, 0.04684904, 0.06067185, 0.08829668, 0.1457286, 0.2031214, 0.3178748, 0.5565966, 0.795264, 1.272536", \
                  "0.02241774, 0.02797309, 0.03388799, 0.04693727, 0.0606843, 0.08829842, 0.1457294, 0.2031218, 0.317872, 0.5565807, 0.7952642, 1.27254", \
                  "0.02803161, 0.03263321, 0.0377199, 0.04930367, 0.06177786, 0.08833059, 0.1457264, 0.2031238, 0.317877, 0.5565963, 0.7952633, 1.272505", \
                  "0.03682237, 0.04246758, 0.04728254, 0.05697441, 0.06775429, 0.09144146, 0.1458232, 0.2031223, 0.3178751, 0.5565812, 0.7952698, 1.27251", \
                  "0.04428782, 0.0509336, 0.05667894, 0.0668453, 0.07638358, 0.09775444, 0.148274, 0.2032936, 0.3178662, 0.5565953, 0.7952491, 1.272521", \
                  "0.05716313, 0.0655434, 0.07275387, 0.08550211, 0.09636788, 0.1153614, 0.1595897, 0.2094275, 0.3181811, 0.5565912, 0.7952667, 1.272537", \
                  "0.07556445, 0.08635159, 0.09561746, 0.1119514, 0.1257748, 0.1490666, 0.1890941, 0.2321033, 0.3293439, 0.5566394, 0.7952605, 1.272512", \
                  "0.09150962, 0.1043033, 0.1152827, 0.1346232, 0.1509768, 0.1784453, 0.2236989, 0.2627861, 0.3508652, 0.5629916, 0.7952631, 1.27255", \
                  "0.1194446, 0.135566, 0.1493924, 0.1737286, 0.1942903, 0.2288091, 0.2854047, 0.3311303, 0.4100982, 0.597572, 0.8099295, 1.272557", \
                  "0.1607449, 0.1813906, 0.1990903, 0.2302212, 0.2565149, 0.3006259, 0.3729822, 0.4312906, 0.5261748, 0.6921448, 0.8777119, 1.29656", \
                  "0.1978708, 0.2222436, 0.2431373, 0.2798747, 0.310891, 0.3629047, 0.4482156, 0.5170453, 0.6289129, 0.8080146, 0.9746322, 1.357586", \
                  "0.2655897, 0.2960672, 0.3222025, 0.3681796, 0.4069992, 0.4720923, 0.578773, 0.6648618, 0.8050576, 1.028639, 1.206491, 1.539902") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03662079, 0.04416353, 0.05152993, 0.06659692, 0.0814906, 0.1110697, 0.1723062, 0.2334133, 0.3554935, 0.6093998, 0.8632001, 1.370869", \
                  "0.04384966, 0.05135994, 0.0587573, 0.07393469, 0.08893217, 0.1186642, 0.1800823, 0.2412932, 0.3635228, 0.6176648, 0.8716854, 1.379536", \
                  "0.05051964, 0.0583224, 0.06568704, 0.08085271, 0.09587507, 0.1256741, 0.1871982, 0.2484744, 0.3707761, 0.624977, 0.8790461, 1.387081", \
                  "0.05881813, 0.06826633, 0.07679925, 0.0926517, 0.1076582, 0.1374798, 0.1990917, 0.2604375, 0.3828298, 0.6371231, 0.8912434, 1.399324", \
                  "0.0653893, 0.07617646, 0.0857696, 0.1035533, 0.1195143, 0.1493275, 0.2109603, 0.2723396, 0.3947857, 0.6491435, 0.9033012, 1.411435", \
                  "0.0756566, 0.0888855, 0.1004603, 0.1214765, 0.1400103, 0.1730273, 0.2349293, 0.2963145, 0.418792, 0.6732104, 0.927411, 1.435604", \
                  "0.08894918, 0.1055192, 0.1199132, 0.1457187, 0.1680824, 0.2070543, 0.2758853, 0.3375976, 0.4600126, 0.7143907, 0.9685869, 1.476793", \
                  "0.09999631, 0.1191272, 0.1357614, 0.1655247, 0.191181, 0.2354548, 0.3122198, 0.3787968, 0.5015721, 0.7558162, 1.009944, 1.518089", \
                  "0.1189043, 0.1419781, 0.1620955, 0.1981527, 0.2292023, 0.2824623, 0.3732806, 0.4503365, 0.5846844, 0.8392117, 1.09311, 1.60099", \
                  "0.1450186, 0.1733538, 0.1980874, 0.2424524, 0.2806635, 0.346103, 0.4567634, 0.5492375, 0.7070302, 0.9823311, 1.235884, 1.74314", \
                  "0.166539, 0.1991115, 0.2275943, 0.2787388, 0.3228037, 0.3982343, 0.5254548, 0.6311373, 0.8096023, 1.115043, 1.379449, 1.886173", \
                  "0.2022189, 0.2415173, 0.2759891, 0.3380493, 0.391617, 0.4833914, 0.638007, 0.7659081, 0.9799428, 1.339016, 1.642447, 2.173659") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02216289, 0.03176197, 0.04135021, 0.06130133, 0.08124347, 0.1211188, 0.2040729, 0.2870174, 0.4529149, 0.7981409, 1.143381, 1.833849", \
                  "0.02244482, 0.03181183, 0.04136004, 0.06130159, 0.08124287, 0.1211202, 0.2040715, 0.2870194, 0.4529149, 0.7981462, 1.143384, 1.833835", \
                  "0.02525066, 0.03363575, 0.04240934, 0.06140727, 0.08124803, 0.121119, 0.2040703, 0.2870204, 0.452913, 0.7981503, 1.143382, 1.833826", \
                  "0.0315343, 0.03959975, 0.04732591, 0.06472171, 0.08306879, 0.1213149, 0.2040733, 0.2870198, 0.4529113, 0.7981496, 1.143376, 1.833843", \
                  "0.03736624, 0.04592146, 0.05404917, 0.0700598, 0.08721874, 0.1236709, 0.2040875, 0.2870199, 0.4529155, 0.7981497, 1.143366, 1.83385", \
                  "0.04884143, 0.05801672, 0.06662236, 0.08351977, 0.09944422, 0.132426, 0.2078572, 0.287695, 0.452916, 0.7981503, 1.143377, 1.833845", \
                  "0.06713625, 0.07736183, 0.08682204, 0.1050806, 0.1221928, 0.1546114, 0.222504, 0.2967679, 0.4545548, 0.7981509, 1.143381, 1.833843", \
                  "0.08354748, 0.09494398, 0.1053463, 0.1251028, 0.1433353, 0.1773556, 0.2433248, 0.3125231, 0.462764, 0.7981644, 1.143379, 1.833838", \
                  "0.1118206, 0.125679, 0.1381215, 0.1611586, 0.1818379, 0.2193941, 0.2898879, 0.3556881, 0.4924792, 0.8085734, 1.144202, 1.833838", \
                  "0.1528636, 0.1702231, 0.1857474, 0.2141188, 0.2390302, 0.2829494, 0.3619645, 0.4333299, 0.5662815, 0.8537093, 1.168338, 1.835273", \
                  "0.1895773, 0.2097717, 0.2278511, 0.2608165, 0.2895572, 0.339541, 0.4271852, 0.5043559, 0.6449508, 0.919418, 1.215346, 1.854473", \
                  "0.2562004, 0.2809135, 0.3031881, 0.3438421, 0.3791712, 0.4399814, 0.5439202, 0.6325749, 0.7889547, 1.07746, 1.34929, 1.938919") ;
        }
      }
    }
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576 ;
    pin (A) {
      direction : input ;
      capacitance : 0.00363535 ;
      rise_capacitance : 0.00363535 ;
      fall_capacitance : 0.003635183 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003745708 ;
      rise_capacitance : 0.003745708 ;
      fall_capacitance : 0.003745525 ;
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
          values ("0.0438962, 0.05366476, 0.06325656, 0.08293936, 0.102429, 0.1411649, 0.2213931, 0.3014642, 0.4614665, 0.7942435, 1.126936, 1.79231", \
                  "0.05097365, 0.06066454, 0.07024718, 0.08999619, 0.1095712, 0.1484547, 0.2288762, 0.3090611, 0.4692004, 0.8021895, 1.134997, 1.800435", \
                  "0.05733017, 0.06699201, 0.07652131, 0.09622269, 0.1158022, 0.1547301, 0.2352514, 0.3155062, 0.4757313, 0.8088004, 1.141714, 1.807419", \
                  "0.06475894, 0.07620974, 0.08664872, 0.1063459, 0.125881, 0.164797, 0.2453796, 0.3257029, 0.486024, 0.8191971, 1.15217, 1.817936", \
                  "0.07008224, 0.0828285, 0.09436857, 0.1161899, 0.1358201, 0.1746933, 0.2552668, 0.3356139, 0.4959932, 0.8292382, 1.162256, 1.828063", \
                  "0.07787881, 0.09299875, 0.106464, 0.1314435, 0.1539536, 0.1946336, 0.2751192, 0.3554422, 0.5158353, 0.8491501, 1.182218, 1.848098", \
                  "0.08731988, 0.105732, 0.1219328, 0.151527, 0.1777475, 0.2245367, 0.3094737, 0.3896732, 0.5499262, 0.8831571, 1.21621, 1.882112", \
                  "0.09500581, 0.1159484, 0.1343302, 0.1677155, 0.1970604, 0.2489193, 0.3418133, 0.4244252, 0.5844701, 0.9174584, 1.250408, 1.916219", \
                  "0.1082182, 0.1330123, 0.1547748, 0.1941997, 0.2286492, 0.2889411, 0.3952028, 0.4881666, 0.6545332, 0.9868901, 1.319453, 1.984871", \
                  "0.1256129, 0.1555711, 0.1818639, 0.229393, 0.2707516, 0.3426098, 0.4674316, 0.5749528, 0.764027, 1.107036, 1.438808, 2.10317", \
                  "0.1386459, 0.1727726, 0.2027692, 0.2569938, 0.3041083, 0.3856858, 0.5262541, 0.6461262, 0.8547208, 1.225505, 1.559624, 2.222849", \
                  "0.1575795, 0.1982942, 0.2342052, 0.2992394, 0.3557591, 0.4534377, 0.6206319, 0.7616678, 1.003666, 1.425549, 1.79408, 2.464886") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03052491, 0.04367354, 0.05681671, 0.08416828, 0.1115069, 0.1661703, 0.2798794, 0.3935802, 0.6209753, 1.094205, 1.567415, 2.513863", \
                  "0.03066235, 0.043712, 0.0568282, 0.08416987, 0.1115075, 0.1661709, 0.2798801, 0.393582, 0.6209797, 1.094206, 1.567425, 2.513849", \
                  "0.03284144, 0.04483226, 0.05721042, 0.08419839, 0.1115101, 0.1661713, 0.2798802, 0.3935794, 0.620978, 1.094206, 1.567428, 2.51386", \
                  "0.03950971, 0.05009251, 0.06150744, 0.08651, 0.1124342, 0.1661822, 0.2798806, 0.3935826, 0.6209757, 1.094197, 1.567419, 2.513873", \
                  "0.04533496, 0.05705616, 0.067693, 0.09110511, 0.1158888, 0.1675479, 0.2798811, 0.3935813, 0.6209754, 1.094206, 1.567429, 2.513854", \
                  "0.05679355, 0.06902206, 0.08078297, 0.1040735, 0.1264989, 0.1747811, 0.2819275, 0.3935955, 0.6209777, 1.094207, 1.567429, 2.51385", \
                  "0.07567823, 0.08857774, 0.1009706, 0.1256578, 0.149302, 0.1943089, 0.2938389, 0.3998748, 0.6212152, 1.094196, 1.56743, 2.513867", \
                  "0.09297939, 0.1066725, 0.1197261, 0.1455756, 0.170229, 0.2172712, 0.311759, 0.4127976, 0.626646, 1.094201, 1.567428, 2.513872", \
                  "0.1226632, 0.1383623, 0.1530833, 0.1815925, 0.2083021, 0.2586545, 0.3562631, 0.449949, 0.6505668, 1.099181, 1.56742, 2.513872", \
                  "0.1653629, 0.1840864, 0.2015255, 0.2347311, 0.2651176, 0.3210023, 0.4268753, 0.5255367, 0.7138935, 1.13431, 1.581593, 2.513872", \
                  "0.2036703, 0.2247842, 0.2444708, 0.2818108, 0.3156268, 0.3768715, 0.4904105, 0.5948099, 0.7899638, 1.189556, 1.618446, 2.522937", \
                  "0.2735861, 0.2983824, 0.3216863, 0.3659217, 0.405764, 0.4768671, 0.6048536, 0.7195491, 0.9304435, 1.332214, 1.731157, 2.587007") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02415414, 0.02848589, 0.03265033, 0.04105299, 0.04927427, 0.06548047, 0.09882324, 0.1319838, 0.1981092, 0.335416, 0.4725752, 0.7469258", \
                  "0.03321577, 0.03749802, 0.04163811, 0.05006306, 0.05831298, 0.07455987, 0.107952, 0.1411462, 0.2073332, 0.3447809, 0.4820666, 0.7564006", \
                  "0.04065303, 0.0461072, 0.05080277, 0.0592785, 0.06751728, 0.0837676, 0.1171717, 0.1503754, 0.2165844, 0.3540817, 0.4914291, 0.7659343", \
                  "0.05029961, 0.05735953, 0.06347103, 0.0742649, 0.08338061, 0.09963632, 0.1330107, 0.1662037, 0.23241, 0.3699284, 0.5073284, 0.7819583", \
                  "0.05784403, 0.0662104, 0.07348855, 0.08639278, 0.09730909, 0.1155637, 0.1489156, 0.1820755, 0.248247, 0.3857516, 0.5231556, 0.7978433", \
                  "0.06963967, 0.08011626, 0.08929257, 0.1056752, 0.1196132, 0.1429785, 0.1809591, 0.2140508, 0.2801088, 0.417524, 0.5548977, 0.8295997", \
                  "0.08446471, 0.09769693, 0.1093661, 0.130359, 0.1483531, 0.1787229, 0.2283148, 0.2678542, 0.3347324, 0.4718749, 0.6091281, 0.8837477", \
                  "0.09581125, 0.1112316, 0.1248817, 0.1495565, 0.1708114, 0.2068745, 0.2661253, 0.3134904, 0.3894923, 0.5264675, 0.6635486, 0.9379973", \
                  "0.1131132, 0.1319998, 0.1487994, 0.1793321, 0.2057963, 0.2510108, 0.3260095, 0.386425, 0.4836486, 0.6361701, 0.7728284, 1.04679", \
                  "0.1342264, 0.1575796, 0.1784409, 0.2165497, 0.249767, 0.3068875, 0.4025946, 0.4804349, 0.6067251, 0.8051821, 0.9596548, 1.233061", \
                  "0.1499217, 0.1767856, 0.2008454, 0.2449264, 0.2834735, 0.3500212, 0.4621854, 0.5539904, 0.703879, 0.9410249, 1.126007, 1.420234", \
                  "0.1730533, 0.2054251, 0.2345206, 0.2880237, 0.3349933, 0.4164508, 0.5547444, 0.668805, 0.8565864, 1.156981, 1.393109, 1.767038") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01623563, 0.02164134, 0.02695827, 0.03795219, 0.0489177, 0.07082728, 0.1163928, 0.161926, 0.2529526, 0.4423098, 0.6316084, 1.010134", \
                  "0.01890254, 0.0232504, 0.02789382, 0.0381411, 0.04893301, 0.07083728, 0.1163886, 0.1619294, 0.2529594, 0.4423033, 0.6316112, 1.010118", \
                  "0.02427286, 0.02782551, 0.03168145, 0.04060627, 0.05028878, 0.07099749, 0.1163978, 0.1619311, 0.2529468, 0.4422987, 0.6316094, 1.010117", \
                  "0.03267409, 0.03716816, 0.04106139, 0.0483484, 0.05644788, 0.07457855, 0.116772, 0.1619377, 0.2529485, 0.4423113, 0.6315805, 1.010117", \
                  "0.04011416, 0.0454399, 0.05001388, 0.05814095, 0.06524703, 0.08117025, 0.1198315, 0.1625214, 0.2529484, 0.4423054, 0.6316061, 1.010119", \
                  "0.05325312, 0.06006333, 0.06586109, 0.07604158, 0.08467187, 0.0993082, 0.1319755, 0.1698891, 0.2539749, 0.4423075, 0.6315912, 1.010113", \
                  "0.07249939, 0.08146078, 0.08904791, 0.1022597, 0.1133483, 0.1319199, 0.1626731, 0.1939902, 0.2673377, 0.4430549, 0.6315966, 1.010123", \
                  "0.0894582, 0.1002728, 0.1094107, 0.1252647, 0.1385092, 0.1605555, 0.1965911, 0.2260242, 0.2904701, 0.4520447, 0.6322446, 1.010139", \
                  "0.1195172, 0.1335111, 0.1453132, 0.1657247, 0.1826982, 0.210798, 0.2562842, 0.2927371, 0.3526527, 0.4905266, 0.6521578, 1.01067", \
                  "0.1643794, 0.1828265, 0.198384, 0.2252542, 0.2475291, 0.2842579, 0.343288, 0.3902467, 0.4660593, 0.59043, 0.7262922, 1.043829", \
                  "0.2049371, 0.2271263, 0.24585, 0.2781981, 0.3049964, 0.3490817, 0.41971, 0.4756821, 0.5656736, 0.7082365, 0.8286106, 1.11163", \
                  "0.279273, 0.3076651, 0.3316836, 0.3732407, 0.4077, 0.4643453, 0.5547575, 0.6261025, 0.7403529, 0.9200115, 1.061607, 1.305159") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03510233, 0.04515244, 0.05495488, 0.07492416, 0.09458493, 0.1335145, 0.2139224, 0.2940686, 0.4541293, 0.7869268, 1.11961, 1.785038", \
                  "0.04181675, 0.05150114, 0.06114121, 0.0810406, 0.1007524, 0.1398338, 0.2204796, 0.3007719, 0.4610079, 0.7940158, 1.126819, 1.792232", \
                  "0.04881287, 0.05886562, 0.06829939, 0.08796581, 0.1075759, 0.1466107, 0.2273095, 0.3076707, 0.4680046, 0.8011338, 1.13403, 1.799564", \
                  "0.05681695, 0.0697576, 0.08092766, 0.1006116, 0.1199841, 0.1587741, 0.2393389, 0.3197015, 0.4800916, 0.813325, 1.146301, 1.81198", \
                  "0.06318027, 0.07794431, 0.09072721, 0.1134936, 0.1328832, 0.1713848, 0.2516833, 0.3319552, 0.4923052, 0.8255583, 1.158569, 1.824323", \
                  "0.07346289, 0.09098925, 0.1062985, 0.1337263, 0.1572769, 0.1974447, 0.2771165, 0.3570727, 0.5171555, 0.850269, 1.183264, 1.849055", \
                  "0.08715869, 0.1081394, 0.1265428, 0.1598106, 0.1886235, 0.2380016, 0.3217477, 0.4010731, 0.5604282, 0.8929574, 1.225737, 1.891383", \
                  "0.09827798, 0.1219944, 0.1427996, 0.1804891, 0.2133067, 0.2699105, 0.3655309, 0.4459939, 0.6045606, 0.9362571, 1.268671, 1.933995", \
                  "0.1163809, 0.1444753, 0.1691077, 0.2137277, 0.2526603, 0.3202631, 0.4357235, 0.53157, 0.6944011, 1.02425, 1.355651, 2.019988", \
                  "0.1406004, 0.1744001, 0.2040298, 0.2576662, 0.3044391, 0.3857591, 0.5258046, 0.6433546, 0.8402536, 1.177122, 1.50656, 2.168583", \
                  "0.160431, 0.1987294, 0.2323297, 0.2931495, 0.3461617, 0.438282, 0.5971111, 0.7311554, 0.9573253, 1.33169, 1.659848, 2.31932", \
                  "0.1933295, 0.238635, 0.2785005, 0.3507486, 0.4137245, 0.5230848, 0.7115037, 0.8708, 1.141679, 1.594967, 1.966423, 2.625265") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03047118, 0.04365861, 0.05681264, 0.0841678, 0.1115079, 0.1661709, 0.2798782, 0.3935809, 0.6209804, 1.094205, 1.567427, 2.513871", \
                  "0.03195662, 0.04374544, 0.05678528, 0.08416603, 0.1115077, 0.1661708, 0.2798798, 0.3935813, 0.6209773, 1.094206, 1.567416, 2.51387", \
                  "0.03711808, 0.04743418, 0.05874941, 0.08418403, 0.111503, 0.16617, 0.2798791, 0.393582, 0.6209811, 1.094206, 1.567428, 2.513868", \
                  "0.04692176, 0.05640616, 0.06621008, 0.08885463, 0.1134384, 0.1661599, 0.2798807, 0.3935824, 0.6209792, 1.094203, 1.567428, 2.513867", \
                  "0.05313635, 0.06570355, 0.07548741, 0.09615657, 0.1188997, 0.1682729, 0.2798775, 0.3935792, 0.6209784, 1.094196, 1.56742, 2.513859", \
                  "0.06444414, 0.07887473, 0.09161925, 0.1141832, 0.1344319, 0.1789511, 0.2822213, 0.3935816, 0.6209815, 1.094206, 1.567428, 2.513851", \
                  "0.08144261, 0.09825264, 0.1131965, 0.1405106, 0.1644876, 0.2060156, 0.2988495, 0.4009902, 0.6209744, 1.094202, 1.567423, 2.513868", \
                  "0.09677846, 0.1154883, 0.1321002, 0.1626132, 0.1894651, 0.2364438, 0.3236306, 0.4187714, 0.626549, 1.0942, 1.567421, 2.513873", \
                  "0.1244994, 0.1464144, 0.1657319, 0.201118, 0.2324203, 0.2874095, 0.3829944, 0.4694623, 0.658631, 1.097723, 1.56742, 2.513874", \
                  "0.1667465, 0.1930134, 0.2160672, 0.2579549, 0.2947947, 0.35971, 0.4733525, 0.5701513, 0.7446415, 1.143046, 1.580374, 2.513873", \
                  "0.2056454, 0.2353719, 0.2614714, 0.3087683, 0.3501495, 0.422726, 0.5501341, 0.6591242, 0.8460814, 1.218378, 1.628234, 2.519208", \
                  "0.2783774, 0.3133733, 0.3442912, 0.4003744, 0.4492929, 0.5344952, 0.6830239, 0.8106721, 1.030506, 1.408779, 1.781661, 2.599248") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02060286, 0.02481682, 0.02888892, 0.0371404, 0.04524779, 0.06129339, 0.09444427, 0.127497, 0.1935019, 0.3307144, 0.4678714, 0.7422213", \
                  "0.02866558, 0.03374539, 0.03783461, 0.04610739, 0.05426049, 0.07038645, 0.1036366, 0.1367476, 0.202841, 0.3401923, 0.4774485, 0.7517438", \
                  "0.03420255, 0.04075012, 0.04616005, 0.05527066, 0.06340668, 0.07954024, 0.1128277, 0.1459685, 0.2121012, 0.349523, 0.4868425, 0.7613086", \
                  "0.04111655, 0.04965133, 0.05675597, 0.06886412, 0.07878051, 0.0953234, 0.1285913, 0.1617409, 0.2278964, 0.3653681, 0.5027337, 0.777346", \
                  "0.04634758, 0.05648742, 0.06497262, 0.0795083, 0.09144524, 0.1109182, 0.1444252, 0.1775472, 0.2436899, 0.3811712, 0.5185623, 0.793229", \
                  "0.05421042, 0.06695634, 0.07768533, 0.09619636, 0.1115003, 0.1365522, 0.1762638, 0.2094108, 0.2754619, 0.4128801, 0.5502656, 0.8249671", \
                  "0.0634334, 0.07964067, 0.09335196, 0.1171534, 0.1369693, 0.1696395, 0.2216902, 0.2624889, 0.3299459, 0.4671309, 0.6044206, 0.8790617", \
                  "0.06986906, 0.08886071, 0.1049813, 0.1330673, 0.1565434, 0.1954251, 0.2577425, 0.3067237, 0.3844182, 0.5216348, 0.658761, 0.9332557", \
                  "0.07835791, 0.1018133, 0.121813, 0.1568306, 0.1862487, 0.23524, 0.314399, 0.3770478, 0.4766816, 0.6311568, 0.7678913, 1.041941", \
                  "0.08591938, 0.1151711, 0.1402415, 0.1843741, 0.2216514, 0.2840824, 0.3857505, 0.4668407, 0.5966726, 0.7983586, 0.9542924, 1.22803", \
                  "0.08896501, 0.1227732, 0.1518606, 0.2032616, 0.2468362, 0.3200874, 0.4399972, 0.5361012, 0.6907207, 0.9322083, 1.11917, 1.415023", \
                  "0.08814689, 0.1290524, 0.1644695, 0.2274063, 0.2810419, 0.3716644, 0.5210536, 0.6415628, 0.8366619, 1.143902, 1.38317, 1.760075") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01112771, 0.01636632, 0.02161148, 0.03253395, 0.04345763, 0.06530594, 0.1107619, 0.1562161, 0.2471316, 0.4363265, 0.6255119, 1.003876", \
                  "0.01561258, 0.019118, 0.0232685, 0.03295628, 0.04345931, 0.06530545, 0.1107596, 0.1562123, 0.2471226, 0.4363292, 0.6255078, 1.003925", \
                  "0.02094363, 0.02481173, 0.02803049, 0.0361065, 0.04532643, 0.06554595, 0.1107627, 0.1562181, 0.2471338, 0.4363085, 0.625503, 1.003906", \
                  "0.02867942, 0.03359898, 0.03775724, 0.04496567, 0.05236375, 0.06972096, 0.1112375, 0.1562147, 0.2471336, 0.4363298, 0.6255264, 1.003909", \
                  "0.03555376, 0.04140265, 0.04630589, 0.0548431, 0.06199486, 0.0769028, 0.114641, 0.1569153, 0.2471347, 0.4363323, 0.6255244, 1.003913", \
                  "0.04781696, 0.05527737, 0.06148767, 0.07219758, 0.08114358, 0.09615581, 0.1274888, 0.1647769, 0.2482736, 0.4363205, 0.6255307, 1.003913", \
                  "0.0660607, 0.07583187, 0.08391512, 0.09775146, 0.1092211, 0.1282531, 0.1593766, 0.1897352, 0.2621821, 0.4371491, 0.6255189, 1.003929", \
                  "0.08236644, 0.09412785, 0.1038336, 0.1203722, 0.134015, 0.1565539, 0.1931089, 0.2226311, 0.2858575, 0.446457, 0.6261751, 1.003885", \
                  "0.111685, 0.1268316, 0.1393303, 0.1605537, 0.177964, 0.2065251, 0.2524869, 0.2892193, 0.3491808, 0.4855554, 0.6465218, 1.004533", \
                  "0.156186, 0.1759781, 0.1923969, 0.2203037, 0.2431209, 0.2803211, 0.3396483, 0.3867231, 0.4626862, 0.5866659, 0.7214686, 1.038111", \
                  "0.1969886, 0.2205355, 0.2402005, 0.2737564, 0.3012239, 0.3459308, 0.4167808, 0.4726903, 0.5625762, 0.705106, 0.824704, 1.106464", \
                  "0.2728793, 0.3022926, 0.3271895, 0.3700855, 0.4054152, 0.4630133, 0.5539284, 0.6251092, 0.7387338, 0.9176075, 1.058852, 1.301243") ;
        }
      }
    }
  }
}

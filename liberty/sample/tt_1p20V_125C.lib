/* Generated file, written by btikit char --corner tt_1p20V_125C --cells sg13g2_inv_1 --out liberty/sample/tt_1p20V_125C.lib */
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
}

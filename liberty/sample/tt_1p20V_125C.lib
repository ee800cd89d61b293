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
      capacitance : 0.003745608 ;
      rise_capacitance : 0.003744758 ;
      fall_capacitance : 0.003745608 ;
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
          values ("0.01919732, 0.02407076, 0.02883976, 0.03854915, 0.04811042, 0.06696561, 0.1059122, 0.1448371, 0.2224366, 0.3852254, 0.5473651, 0.8722635", \
                  "0.02625835, 0.03256027, 0.03743435, 0.04708688, 0.05664967, 0.07563368, 0.1147796, 0.1536657, 0.2312491, 0.3925763, 0.5552017, 0.8801422", \
                  "0.03074784, 0.03872903, 0.04518741, 0.0559021, 0.0654338, 0.08440375, 0.1236097, 0.1625751, 0.2402988, 0.4014664, 0.5630641, 0.8885485", \
                  "0.03629301, 0.04646301, 0.05479495, 0.06884039, 0.08028277, 0.09953056, 0.1387373, 0.1777385, 0.2556107, 0.4171555, 0.5783046, 0.9027177", \
                  "0.04048109, 0.05234999, 0.06214992, 0.07881736, 0.09244749, 0.1146598, 0.1538757, 0.1929847, 0.2709034, 0.4326587, 0.5939015, 0.9174268", \
                  "0.04676397, 0.06133119, 0.07343895, 0.09427455, 0.1114846, 0.13968, 0.1844477, 0.2235383, 0.3014745, 0.4634289, 0.6249582, 0.9470389", \
                  "0.05420324, 0.07222966, 0.0873417, 0.1134876, 0.135334, 0.1715287, 0.2294912, 0.2751439, 0.3536667, 0.5154621, 0.6773552, 1.000425", \
                  "0.05950007, 0.08024806, 0.09770363, 0.1280549, 0.1535163, 0.1960136, 0.264742, 0.3191302, 0.4059139, 0.5679609, 0.7296645, 1.053205", \
                  "0.06674008, 0.0917841, 0.1129505, 0.1499621, 0.1811765, 0.2335955, 0.3194556, 0.388156, 0.4983265, 0.6725706, 0.8343836, 1.157994", \
                  "0.07380718, 0.1044479, 0.1303364, 0.1759092, 0.214545, 0.2797619, 0.3876198, 0.4750154, 0.6166395, 0.83902, 1.012843, 1.336349", \
                  "0.07744961, 0.1124353, 0.1420884, 0.194385, 0.2388532, 0.3141917, 0.4394152, 0.5413822, 0.708095, 0.972292, 1.178746, 1.515111", \
                  "0.07991368, 0.1213262, 0.1568784, 0.2197405, 0.2734357, 0.3647952, 0.5174576, 0.642613, 0.8486984, 1.18009, 1.441671, 1.857394") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01173657, 0.01795592, 0.02459207, 0.0383386, 0.05215767, 0.07974117, 0.1370403, 0.1944935, 0.3090688, 0.5480187, 0.7862356, 1.264324", \
                  "0.01779964, 0.02192657, 0.02700043, 0.03905815, 0.05212953, 0.07974652, 0.1369921, 0.1945148, 0.3090409, 0.5479759, 0.7863448, 1.264309", \
                  "0.02291535, 0.02830601, 0.03240337, 0.042629, 0.05435987, 0.07999045, 0.137051, 0.1944396, 0.3092922, 0.5478468, 0.7866589, 1.26444", \
                  "0.02998787, 0.03687142, 0.04252322, 0.05192283, 0.06174217, 0.08421743, 0.1373331, 0.1945176, 0.3092023, 0.5480678, 0.7863575, 1.263579", \
                  "0.03603216, 0.04416206, 0.0508207, 0.06221745, 0.07150629, 0.09150631, 0.1406689, 0.1950277, 0.3090931, 0.5479028, 0.786818, 1.264405", \
                  "0.04662033, 0.05669445, 0.06502673, 0.07926947, 0.09103374, 0.1104586, 0.1530724, 0.2019405, 0.3100236, 0.5480022, 0.7863229, 1.264321", \
                  "0.06216455, 0.07485376, 0.08534244, 0.1034633, 0.1184661, 0.1432379, 0.1838289, 0.2260108, 0.3221755, 0.5483685, 0.7863706, 1.263613", \
                  "0.07604299, 0.09082584, 0.1030709, 0.1242393, 0.1418229, 0.1710457, 0.2182699, 0.2573988, 0.3442241, 0.5554147, 0.7867262, 1.264569", \
                  "0.1011668, 0.1193268, 0.1344156, 0.1605118, 0.1822473, 0.2186246, 0.2776547, 0.3250086, 0.4045751, 0.5911417, 0.8032835, 1.264103", \
                  "0.140005, 0.1622296, 0.181115, 0.2138046, 0.241123, 0.2867122, 0.3616535, 0.4219186, 0.5191208, 0.6865705, 0.8717606, 1.29056", \
                  "0.1761801, 0.2015477, 0.2232503, 0.2612714, 0.2931121, 0.3464113, 0.4338634, 0.504606, 0.6190881, 0.8014448, 0.96803, 1.352424", \
                  "0.2450473, 0.27496, 0.3008598, 0.3470477, 0.3861355, 0.4517932, 0.5597666, 0.6470501, 0.7901913, 1.018112, 1.199088, 1.534674") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01826208, 0.02245516, 0.02652129, 0.03475926, 0.04283352, 0.05880308, 0.09165482, 0.1245717, 0.1903293, 0.3279903, 0.4656069, 0.7405087", \
                  "0.02543413, 0.03106122, 0.03549897, 0.04371299, 0.05183136, 0.06789142, 0.100975, 0.1339046, 0.19943, 0.3356643, 0.473867, 0.7488286", \
                  "0.03028969, 0.03745377, 0.04325283, 0.05293768, 0.06102937, 0.07709613, 0.1102391, 0.1432627, 0.2089519, 0.3451033, 0.4815347, 0.7564643", \
                  "0.03650596, 0.04572935, 0.05324148, 0.06590091, 0.07616525, 0.09296107, 0.126127, 0.1591604, 0.2250453, 0.3615773, 0.4977484, 0.7699032", \
                  "0.04135638, 0.05221756, 0.06112877, 0.07620246, 0.08848455, 0.1084154, 0.1420216, 0.1750752, 0.2409475, 0.3775922, 0.5141032, 0.785612", \
                  "0.04897329, 0.06246315, 0.07359554, 0.09260482, 0.1082179, 0.1336626, 0.1739004, 0.2071072, 0.2729755, 0.4098409, 0.5464459, 0.8189022", \
                  "0.05866544, 0.07555499, 0.08960057, 0.1137539, 0.133753, 0.1666412, 0.219025, 0.2601149, 0.3276803, 0.464506, 0.6012517, 0.8744268", \
                  "0.06617452, 0.08577338, 0.1021389, 0.1303811, 0.1538786, 0.1927881, 0.2551671, 0.3042731, 0.3822416, 0.5193402, 0.6559576, 0.9294581", \
                  "0.07784848, 0.1017077, 0.1217494, 0.1565307, 0.1856417, 0.2341501, 0.3127102, 0.3751197, 0.4746357, 0.629226, 0.7655699, 1.038962", \
                  "0.09247773, 0.1218085, 0.1465763, 0.1898341, 0.2262418, 0.2872646, 0.3871112, 0.4671125, 0.5959105, 0.7967953, 0.9524809, 1.225787", \
                  "0.1037661, 0.1373152, 0.1658023, 0.2157293, 0.2579223, 0.3288846, 0.4456582, 0.5398172, 0.6922289, 0.931839, 1.118062, 1.413616", \
                  "0.1213471, 0.1613613, 0.195539, 0.2559458, 0.3072651, 0.3940509, 0.5378186, 0.6546422, 0.8450352, 1.147714, 1.384924, 1.759873") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.009278137, 0.01412376, 0.01937417, 0.03026481, 0.04125032, 0.06314687, 0.1086001, 0.154056, 0.2452648, 0.4342576, 0.6242035, 1.003237", \
                  "0.0147873, 0.01808776, 0.02189318, 0.03116673, 0.0413464, 0.06315258, 0.1086188, 0.1541895, 0.2451908, 0.4344976, 0.6242556, 1.003236", \
                  "0.01956173, 0.02389094, 0.02732588, 0.03493031, 0.04380852, 0.06369727, 0.1086445, 0.1542329, 0.2452395, 0.4345267, 0.6237745, 1.003158", \
                  "0.02649309, 0.03213154, 0.03670149, 0.04435845, 0.05145996, 0.06841081, 0.1094543, 0.154248, 0.2453109, 0.4347864, 0.624099, 1.002442", \
                  "0.03253558, 0.03927942, 0.04471465, 0.05388744, 0.06143385, 0.07597666, 0.1133656, 0.1553326, 0.2452421, 0.4343077, 0.6243143, 1.00269", \
                  "0.0432208, 0.05181189, 0.05873427, 0.07038388, 0.07985834, 0.09549784, 0.1266354, 0.1635132, 0.2466741, 0.4344079, 0.6240432, 1.003356", \
                  "0.059042, 0.07015516, 0.07912776, 0.09421237, 0.1064925, 0.1265663, 0.158586, 0.1890717, 0.2612968, 0.4358694, 0.6241655, 1.00294", \
                  "0.07323077, 0.08639341, 0.09708361, 0.1150255, 0.1296361, 0.1535749, 0.1916152, 0.2217947, 0.2852023, 0.4460042, 0.6261347, 1.002863", \
                  "0.09891575, 0.1155145, 0.1289956, 0.1516932, 0.170303, 0.2005433, 0.2488873, 0.2869286, 0.3481229, 0.4851078, 0.6468678, 1.004472", \
                  "0.1385075, 0.1595242, 0.1768143, 0.2060645, 0.2299651, 0.2690873, 0.3313171, 0.3806541, 0.4591493, 0.5858469, 0.7219973, 1.038816", \
                  "0.1754657, 0.1998301, 0.2201036, 0.2547624, 0.283156, 0.3295395, 0.403672, 0.4621421, 0.5555727, 0.701975, 0.8243515, 1.107818", \
                  "0.2454032, 0.2748733, 0.2997489, 0.3428321, 0.3785526, 0.4372164, 0.5309396, 0.6049098, 0.7236582, 0.9089287, 1.054018, 1.299804") ;
        }
      }
    }
  }
}

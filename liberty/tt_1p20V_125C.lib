/* Generated file, written by btikit char --corner tt_1p20V_125C */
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
  cell (sg13g2_nand2_1) {
    area : 7.2576 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003745675 ;
      rise_capacitance : 0.003744983 ;
      fall_capacitance : 0.003745675 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003685525 ;
      rise_capacitance : 0.003685525 ;
      fall_capacitance : 0.003646075 ;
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
          values ("0.02211926, 0.02704278, 0.0318171, 0.04152782, 0.0510671, 0.06994684, 0.1088726, 0.1477645, 0.2254662, 0.3881659, 0.5503993, 0.8750802", \
                  "0.03007188, 0.03557428, 0.0403034, 0.05003068, 0.05963611, 0.07863635, 0.1177739, 0.1566092, 0.234273, 0.3955538, 0.558188, 0.883", \
                  "0.03539751, 0.04257587, 0.04856379, 0.05874794, 0.06832446, 0.08734275, 0.1266119, 0.1656137, 0.2432572, 0.4044851, 0.5660275, 0.8915239", \
                  "0.04191506, 0.051138, 0.05890188, 0.0722624, 0.08328996, 0.1024013, 0.1416655, 0.1807692, 0.2586185, 0.4201093, 0.5813434, 0.9056798", \
                  "0.04674394, 0.05758752, 0.06677272, 0.08268163, 0.09585717, 0.1174901, 0.156799, 0.1958968, 0.2739068, 0.4356497, 0.5968475, 0.9204205", \
                  "0.05381107, 0.06723268, 0.07868491, 0.09869005, 0.1154109, 0.1430228, 0.1871595, 0.2263403, 0.3043503, 0.4663745, 0.6279452, 0.9499563", \
                  "0.06172041, 0.07851745, 0.09291752, 0.1182541, 0.1396154, 0.1752033, 0.2325453, 0.2778688, 0.3564097, 0.5183667, 0.6802814, 1.003371", \
                  "0.06687436, 0.08637444, 0.1031269, 0.1327044, 0.15775, 0.1997183, 0.2679115, 0.3219924, 0.4084085, 0.5706495, 0.7324913, 1.056045", \
                  "0.07286226, 0.09666045, 0.1172014, 0.1535617, 0.1845016, 0.2366362, 0.3222497, 0.3908202, 0.5007575, 0.6748692, 0.8369215, 1.160665", \
                  "0.07620278, 0.1056011, 0.1310408, 0.1763037, 0.2149413, 0.2803834, 0.3887085, 0.476377, 0.6183048, 0.8408428, 1.014709, 1.338588", \
                  "0.07504484, 0.1088325, 0.1381892, 0.1905252, 0.2353005, 0.3113657, 0.4378027, 0.5406096, 0.7082392, 0.9732391, 1.18001, 1.516759", \
                  "0.06587296, 0.1065113, 0.1419502, 0.2055347, 0.2601107, 0.353188, 0.5086473, 0.6357202, 0.844266, 1.178088, 1.440822, 1.857642") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01491379, 0.02151436, 0.02814264, 0.0419397, 0.05567544, 0.08329746, 0.1406799, 0.1980317, 0.3126612, 0.5516077, 0.7901311, 1.267564", \
                  "0.01954833, 0.02428378, 0.02973453, 0.04219155, 0.05571144, 0.08331935, 0.1406932, 0.1979344, 0.312767, 0.5513274, 0.7898809, 1.267553", \
                  "0.02576476, 0.03011562, 0.03450693, 0.04531538, 0.05735697, 0.08337412, 0.1406925, 0.197953, 0.3127388, 0.5515425, 0.7899877, 1.267895", \
                  "0.03388309, 0.03988331, 0.04498474, 0.0540209, 0.06418396, 0.08717425, 0.1408971, 0.1979114, 0.3125776, 0.5514735, 0.7901169, 1.267043", \
                  "0.04094001, 0.0479824, 0.05399006, 0.06455651, 0.07357245, 0.0940261, 0.1436559, 0.1984921, 0.3126522, 0.551584, 0.7902087, 1.268015", \
                  "0.05326154, 0.06202545, 0.06952121, 0.08272325, 0.0938246, 0.1126641, 0.1558192, 0.2050132, 0.3135348, 0.5516609, 0.7900922, 1.267699", \
                  "0.07132883, 0.08246266, 0.09193357, 0.1086266, 0.1227706, 0.146423, 0.1862788, 0.2283984, 0.3251401, 0.5517337, 0.7898048, 1.267385", \
                  "0.08737979, 0.1004345, 0.111561, 0.1311585, 0.1477282, 0.1755133, 0.2212607, 0.2601446, 0.3472544, 0.5587637, 0.7900761, 1.26818", \
                  "0.1160202, 0.1323244, 0.1462266, 0.1706173, 0.1911487, 0.2258412, 0.2827545, 0.3287385, 0.4075209, 0.5943051, 0.8063522, 1.267836", \
                  "0.1593042, 0.1799818, 0.1976416, 0.2286263, 0.2547442, 0.2985586, 0.370632, 0.4290355, 0.5241995, 0.6899927, 0.8750898, 1.2938", \
                  "0.198993, 0.2229974, 0.2437819, 0.2802301, 0.3109295, 0.362412, 0.4468838, 0.5154119, 0.627134, 0.8062878, 0.972169, 1.355834", \
                  "0.2727785, 0.302133, 0.3276193, 0.3727158, 0.411049, 0.4754209, 0.5806793, 0.6655896, 0.8049013, 1.027825, 1.205998, 1.539543") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03046231, 0.03813531, 0.04560543, 0.06079554, 0.07575212, 0.1053436, 0.1664235, 0.2274603, 0.3494954, 0.6036301, 0.8577844, 1.365872", \
                  "0.03781209, 0.04526262, 0.05266099, 0.06788045, 0.08292229, 0.112709, 0.1740926, 0.2351785, 0.3569605, 0.6102553, 0.865051, 1.373156", \
                  "0.04461327, 0.05320626, 0.06044206, 0.07550747, 0.09049959, 0.1202915, 0.181785, 0.2429851, 0.3649647, 0.6183199, 0.871519, 1.379604", \
                  "0.05315676, 0.06381509, 0.07301407, 0.08919477, 0.1040025, 0.1336241, 0.1950822, 0.2563487, 0.3784985, 0.6319818, 0.8851868, 1.392647", \
                  "0.06003065, 0.07231433, 0.08295095, 0.1018431, 0.1179274, 0.1473129, 0.2085749, 0.2697931, 0.3919916, 0.645682, 0.8989036, 1.40465", \
                  "0.07124808, 0.0860872, 0.09899185, 0.1220383, 0.1417409, 0.1752336, 0.2361814, 0.2971503, 0.4191912, 0.6729926, 0.9264935, 1.432724", \
                  "0.08635213, 0.1044744, 0.1202835, 0.148651, 0.1730597, 0.2146752, 0.2842229, 0.3447224, 0.4661727, 0.7195951, 0.9731881, 1.480024", \
                  "0.09877869, 0.1195213, 0.1376268, 0.170163, 0.1982408, 0.2463315, 0.3269153, 0.3931171, 0.5139015, 0.7666987, 1.019984, 1.526885", \
                  "0.1193882, 0.144314, 0.1660855, 0.205257, 0.2391389, 0.2973556, 0.3956718, 0.476643, 0.6107589, 0.8618903, 1.114401, 1.62075", \
                  "0.1477808, 0.1781582, 0.2047254, 0.2525443, 0.2939477, 0.3652324, 0.4861938, 0.58656, 0.7533912, 1.026812, 1.277485, 1.781841", \
                  "0.1717877, 0.2063991, 0.2367691, 0.2915007, 0.3388964, 0.4205671, 0.5593431, 0.674888, 0.867863, 1.183962, 1.44276, 1.944811", \
                  "0.2129616, 0.2542473, 0.2905685, 0.3562156, 0.4131961, 0.5114862, 0.6786974, 0.8181715, 1.052131, 1.438528, 1.752398, 2.274823") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02216934, 0.03177876, 0.04137378, 0.06132602, 0.08126348, 0.1211776, 0.2041848, 0.2871841, 0.4531419, 0.7982674, 1.144027, 1.834751", \
                  "0.02412184, 0.03242223, 0.04134622, 0.0613396, 0.08129176, 0.1211484, 0.2041078, 0.2871896, 0.453117, 0.798367, 1.144053, 1.834705", \
                  "0.02931319, 0.03630257, 0.04416492, 0.06207174, 0.08129125, 0.1211794, 0.2041911, 0.2871976, 0.4531114, 0.7985462, 1.143678, 1.834553", \
                  "0.03764254, 0.04565841, 0.0521544, 0.06755681, 0.08466636, 0.1217342, 0.2042052, 0.2871091, 0.4531101, 0.7984573, 1.144054, 1.834464", \
                  "0.04441955, 0.05347173, 0.06141561, 0.07554629, 0.0910121, 0.1252267, 0.2042107, 0.2872052, 0.453122, 0.7986228, 1.1438, 1.834884", \
                  "0.05639568, 0.06720304, 0.07660198, 0.09357958, 0.1080583, 0.1379408, 0.2094622, 0.2880111, 0.4531827, 0.7986485, 1.144026, 1.834481", \
                  "0.07412067, 0.08729145, 0.09869664, 0.1192208, 0.1370056, 0.1677308, 0.2298524, 0.3002513, 0.4549125, 0.7986413, 1.143593, 1.834804", \
                  "0.089944, 0.1050595, 0.1181398, 0.1415932, 0.1618465, 0.1967831, 0.2578718, 0.3218683, 0.4658075, 0.7985337, 1.143979, 1.834987", \
                  "0.1183687, 0.1367823, 0.1525796, 0.180803, 0.2051328, 0.2470175, 0.3183005, 0.3789257, 0.5057814, 0.8111415, 1.144635, 1.834112", \
                  "0.1616064, 0.1843966, 0.2039993, 0.2387662, 0.268629, 0.3197219, 0.4065114, 0.4791103, 0.6027297, 0.8711235, 1.174315, 1.835337", \
                  "0.2012578, 0.2276609, 0.2503339, 0.2905933, 0.3248958, 0.3836475, 0.4829782, 0.5659004, 0.7060988, 0.9586169, 1.237386, 1.858223", \
                  "0.2754355, 0.3072491, 0.3347412, 0.3838546, 0.4259039, 0.4970937, 0.6170053, 0.7167869, 0.884675, 1.16606, 1.41425, 1.968658") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02620141, 0.03111631, 0.0358888, 0.04560449, 0.05516092, 0.07405897, 0.1129991, 0.1519496, 0.2296898, 0.3924707, 0.5547527, 0.8794794", \
                  "0.0348137, 0.03968224, 0.04446295, 0.0542301, 0.06384592, 0.08285561, 0.121968, 0.1609078, 0.2385065, 0.3997041, 0.5625211, 0.8873154", \
                  "0.04190629, 0.0480047, 0.05325943, 0.06302342, 0.07263244, 0.09167777, 0.1308736, 0.1699254, 0.2475317, 0.4087755, 0.5702211, 0.8957547", \
                  "0.05079135, 0.05863649, 0.0654612, 0.07755857, 0.0877675, 0.1068227, 0.1460991, 0.1851822, 0.2630395, 0.4243738, 0.5856751, 0.9100963", \
                  "0.05754372, 0.06679939, 0.0748858, 0.0892765, 0.1014963, 0.1220076, 0.1613079, 0.2003655, 0.2783498, 0.4400311, 0.6011322, 0.9247467", \
                  "0.06776453, 0.07925208, 0.08935835, 0.1074947, 0.1230017, 0.1490823, 0.191831, 0.2308891, 0.3088298, 0.4708201, 0.6324033, 0.9542583", \
                  "0.08000306, 0.09437196, 0.1070967, 0.1300876, 0.1499016, 0.1835096, 0.2387081, 0.2828351, 0.36112, 0.5230249, 0.6848488, 1.007867", \
                  "0.08888293, 0.1055114, 0.1202928, 0.1471223, 0.1703471, 0.2099839, 0.2755261, 0.3281938, 0.4132305, 0.5753013, 0.7371521, 1.060546", \
                  "0.1014105, 0.1216315, 0.139685, 0.1725275, 0.2011401, 0.2502921, 0.3325385, 0.3992422, 0.5070351, 0.6797439, 0.8417357, 1.165304", \
                  "0.1145927, 0.1395052, 0.1617386, 0.2024196, 0.2379461, 0.2993437, 0.4030643, 0.4880948, 0.6270988, 0.8469986, 1.019721, 1.34347", \
                  "0.1224951, 0.1511001, 0.1767071, 0.2235254, 0.2645224, 0.3355833, 0.4561492, 0.5556993, 0.719507, 0.980994, 1.186129, 1.521836", \
                  "0.1302117, 0.1646193, 0.195472, 0.2521046, 0.3018138, 0.3881098, 0.5353584, 0.6576996, 0.8607944, 1.189225, 1.449485, 1.863774") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01971691, 0.02639151, 0.03304791, 0.04689393, 0.06073138, 0.08838237, 0.145845, 0.2032691, 0.3181825, 0.5570804, 0.7958595, 1.273285", \
                  "0.02245182, 0.02801599, 0.03394623, 0.04698957, 0.06074928, 0.08838999, 0.1457989, 0.2033175, 0.3181746, 0.5568183, 0.7957431, 1.273245", \
                  "0.02807009, 0.03267077, 0.03776968, 0.04939292, 0.06182187, 0.0884341, 0.1457745, 0.2033256, 0.3180144, 0.5571345, 0.7954785, 1.273489", \
                  "0.03686733, 0.04251789, 0.04732512, 0.05703905, 0.06785784, 0.091648, 0.1459478, 0.2033467, 0.3181126, 0.5567232, 0.7959162, 1.27308", \
                  "0.04433101, 0.05099013, 0.05675327, 0.06692434, 0.07644796, 0.09785841, 0.1485533, 0.2034842, 0.3182045, 0.5571563, 0.7955581, 1.273784", \
                  "0.05721388, 0.0656083, 0.07283199, 0.08559962, 0.09651602, 0.1155578, 0.1597164, 0.2098835, 0.3187485, 0.5572042, 0.7959064, 1.27318", \
                  "0.07562803, 0.08640537, 0.09570388, 0.1120556, 0.1259047, 0.149223, 0.189436, 0.232484, 0.3298304, 0.5569478, 0.7957276, 1.273371", \
                  "0.09157559, 0.1043805, 0.1153579, 0.1347501, 0.1511098, 0.1785981, 0.2240825, 0.2632245, 0.3516521, 0.5640221, 0.7955214, 1.27395", \
                  "0.1195698, 0.1356899, 0.1495198, 0.173855, 0.1944443, 0.2289719, 0.2857426, 0.3315545, 0.4106329, 0.599025, 0.8112541, 1.273784", \
                  "0.1609092, 0.1815278, 0.1992739, 0.2303992, 0.2567009, 0.3008278, 0.3732523, 0.4316648, 0.526795, 0.6932864, 0.8795693, 1.298956", \
                  "0.198076, 0.2225083, 0.2433639, 0.2800775, 0.3111128, 0.3630936, 0.4485867, 0.5173335, 0.6295941, 0.808876, 0.9760621, 1.360509", \
                  "0.2659747, 0.2963548, 0.3225897, 0.3685231, 0.4072837, 0.4723968, 0.5791898, 0.665229, 0.8055415, 1.030001, 1.208326, 1.543231") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.0366205, 0.04415909, 0.05151939, 0.06655837, 0.08142433, 0.1109175, 0.17194, 0.2328357, 0.3546764, 0.6090076, 0.8631151, 1.37129", \
                  "0.04385326, 0.05136453, 0.05876299, 0.07393662, 0.08893422, 0.1186535, 0.1800598, 0.2412833, 0.362619, 0.6152915, 0.8712384, 1.379489", \
                  "0.05052481, 0.05833111, 0.06569141, 0.08085572, 0.09588142, 0.1256673, 0.1871727, 0.2483809, 0.3707595, 0.6244962, 0.8761638, 1.384097", \
                  "0.05882033, 0.06827079, 0.07680403, 0.09266306, 0.1076701, 0.1374873, 0.1990832, 0.2604169, 0.3827074, 0.6366001, 0.8895647, 1.400856", \
                  "0.06538911, 0.07617792, 0.08577284, 0.1035574, 0.1195209, 0.1493435, 0.2109658, 0.2723085, 0.3947024, 0.648692, 0.9026213, 1.406935", \
                  "0.07565067, 0.08888253, 0.1004587, 0.1214784, 0.1400121, 0.1730326, 0.2349525, 0.2963257, 0.4187659, 0.6730018, 0.9267795, 1.433968", \
                  "0.08893622, 0.1055066, 0.1199003, 0.1457051, 0.1680747, 0.2070464, 0.2758934, 0.3376318, 0.4600346, 0.7142888, 0.9683099, 1.476042", \
                  "0.09997916, 0.119113, 0.135742, 0.1655051, 0.1911613, 0.2354485, 0.312214, 0.3788047, 0.5016066, 0.7557547, 1.009784, 1.517508", \
                  "0.118881, 0.1419541, 0.1620732, 0.1981213, 0.2291789, 0.2824433, 0.3732667, 0.4503316, 0.5846898, 0.8392589, 1.093132, 1.600735", \
                  "0.1450012, 0.1733238, 0.1980602, 0.2424085, 0.2806286, 0.3460573, 0.4567018, 0.5491817, 0.7070055, 0.98236, 1.236002, 1.743161", \
                  "0.1665143, 0.199072, 0.2275692, 0.278691, 0.3227408, 0.398163, 0.5253724, 0.63106, 0.8095385, 1.115024, 1.379502, 1.886179", \
                  "0.2021996, 0.2414703, 0.2759295, 0.3379736, 0.3915387, 0.4833034, 0.6379603, 0.7658055, 0.9798277, 1.338907, 1.642363, 2.173762") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02217805, 0.03178056, 0.04136039, 0.06133674, 0.08129338, 0.1211663, 0.2041426, 0.2871568, 0.4530253, 0.7985661, 1.14387, 1.834921", \
                  "0.02246688, 0.03182567, 0.04138802, 0.06133518, 0.08126949, 0.1211564, 0.2041964, 0.287138, 0.453019, 0.7984972, 1.144022, 1.834823", \
                  "0.02526785, 0.03366348, 0.04244942, 0.06142428, 0.08129028, 0.1211939, 0.2041623, 0.2871355, 0.4531838, 0.7984171, 1.143596, 1.834653", \
                  "0.03156201, 0.03963607, 0.04737702, 0.0647844, 0.08316194, 0.1213693, 0.2041437, 0.2871976, 0.4531787, 0.7985528, 1.144031, 1.83423", \
                  "0.03739033, 0.0459512, 0.05409298, 0.07012541, 0.0873193, 0.1238075, 0.2042192, 0.2872041, 0.4531728, 0.7985995, 1.143891, 1.834864", \
                  "0.048873, 0.05805898, 0.06667179, 0.08361057, 0.09954439, 0.1325019, 0.2080454, 0.2879493, 0.4531761, 0.7986478, 1.144029, 1.834517", \
                  "0.06716744, 0.07740999, 0.08685753, 0.1051742, 0.1223147, 0.1547762, 0.2226217, 0.2970505, 0.4547286, 0.7986707, 1.143666, 1.834736", \
                  "0.08359021, 0.09500013, 0.1054392, 0.1252169, 0.1434602, 0.1775163, 0.243593, 0.3126751, 0.4631369, 0.7987124, 1.144111, 1.834915", \
                  "0.1119169, 0.1257675, 0.1382412, 0.161263, 0.1819982, 0.2196122, 0.2901038, 0.3560189, 0.4927498, 0.8089804, 1.144856, 1.834692", \
                  "0.1529926, 0.1704017, 0.1859048, 0.2142249, 0.2392025, 0.2832031, 0.3622569, 0.4337075, 0.5668529, 0.854659, 1.169723, 1.836782", \
                  "0.1897759, 0.2100025, 0.2280688, 0.2610584, 0.2898162, 0.3398088, 0.4275538, 0.5048426, 0.6453646, 0.9201891, 1.216881, 1.855851", \
                  "0.2564762, 0.2813416, 0.3035534, 0.3442259, 0.3793703, 0.4404158, 0.5443436, 0.6331442, 0.789734, 1.07845, 1.35118, 1.940662") ;
        }
      }
    }
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003635517 ;
      rise_capacitance : 0.003634783 ;
      fall_capacitance : 0.003635517 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003745575 ;
      rise_capacitance : 0.003744967 ;
      fall_capacitance : 0.003745575 ;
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
          values ("0.04389287, 0.05365909, 0.06324361, 0.08290597, 0.1023796, 0.1410447, 0.2210675, 0.301068, 0.4609995, 0.7939235, 1.126901, 1.792672", \
                  "0.05098588, 0.06067517, 0.07025602, 0.08999733, 0.1095705, 0.1484367, 0.2288437, 0.3089795, 0.4683946, 0.8002209, 1.134586, 1.800403", \
                  "0.05734312, 0.06700324, 0.0765372, 0.09623644, 0.1158018, 0.15474, 0.2352319, 0.3154767, 0.4757317, 0.8085116, 1.139263, 1.804828", \
                  "0.0647676, 0.07621869, 0.0866627, 0.1063674, 0.1258991, 0.1648055, 0.2453915, 0.3256932, 0.4859483, 0.8190375, 1.151057, 1.817694", \
                  "0.07009049, 0.08283333, 0.09437824, 0.1162074, 0.1358478, 0.1747096, 0.2552877, 0.3356206, 0.495939, 0.8290644, 1.16223, 1.8245", \
                  "0.07788192, 0.0930049, 0.1064733, 0.1314476, 0.1539721, 0.1946701, 0.2751262, 0.3554581, 0.5158347, 0.8489863, 1.181813, 1.847236", \
                  "0.08731735, 0.1057294, 0.1219334, 0.1515323, 0.177758, 0.2245563, 0.3095197, 0.3897041, 0.5499703, 0.8830968, 1.216105, 1.881598", \
                  "0.09499855, 0.1159409, 0.1343221, 0.1677112, 0.1970624, 0.2489299, 0.3418439, 0.4244738, 0.5844988, 0.9174454, 1.250308, 1.915814", \
                  "0.108208, 0.1329976, 0.1547582, 0.1941841, 0.2286368, 0.2889354, 0.3952147, 0.4881981, 0.6545847, 0.9869551, 1.319512, 1.984803", \
                  "0.1256009, 0.1555534, 0.181847, 0.2293696, 0.2707298, 0.3425957, 0.4674271, 0.5749649, 0.7640704, 1.107158, 1.438924, 2.103187", \
                  "0.1386385, 0.1727571, 0.2027409, 0.2569652, 0.3040891, 0.3856461, 0.5262179, 0.6461278, 0.8547346, 1.225582, 1.559791, 2.223053", \
                  "0.1575864, 0.1982729, 0.2341775, 0.2992098, 0.3557203, 0.4533818, 0.6205829, 0.7616391, 1.003663, 1.425599, 1.794172, 2.465066") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03053809, 0.04368753, 0.05683276, 0.08419699, 0.1115342, 0.1662134, 0.2799608, 0.3936502, 0.6211382, 1.09446, 1.567814, 2.513994", \
                  "0.03067632, 0.04372626, 0.05684337, 0.08419597, 0.1115482, 0.1662156, 0.2799275, 0.3936466, 0.6211477, 1.094538, 1.567705, 2.514647", \
                  "0.032856, 0.04485884, 0.05724063, 0.08420824, 0.1115413, 0.1662192, 0.2799602, 0.3936146, 0.6211554, 1.09434, 1.56778, 2.51444", \
                  "0.03952604, 0.0501199, 0.06154402, 0.08655802, 0.1124868, 0.166243, 0.2799609, 0.3936893, 0.6211655, 1.09454, 1.567785, 2.514657", \
                  "0.0453758, 0.05709528, 0.06774315, 0.09116894, 0.1159348, 0.1676324, 0.2799355, 0.3936867, 0.6211142, 1.094494, 1.567858, 2.514269", \
                  "0.05684206, 0.06908004, 0.08084925, 0.1041217, 0.1265747, 0.174838, 0.2820636, 0.3937024, 0.6211095, 1.094499, 1.567861, 2.514405", \
                  "0.07574908, 0.08863201, 0.1010561, 0.1257384, 0.1494237, 0.1944344, 0.2940151, 0.3999695, 0.6213012, 1.094262, 1.567878, 2.514375", \
                  "0.09305638, 0.1067669, 0.1198351, 0.1456844, 0.1703611, 0.2174499, 0.3119305, 0.4130733, 0.6268993, 1.09448, 1.567614, 2.514317", \
                  "0.1227737, 0.1384832, 0.1532062, 0.1817563, 0.2084876, 0.2588311, 0.3565415, 0.4502793, 0.6510157, 1.099661, 1.567568, 2.514556", \
                  "0.1655405, 0.1842859, 0.2017177, 0.2349061, 0.2653123, 0.3212832, 0.427108, 0.5258785, 0.7143854, 1.134759, 1.582074, 2.514391", \
                  "0.2038956, 0.2250442, 0.2447457, 0.2820034, 0.3159088, 0.3771031, 0.4907482, 0.5951673, 0.7905748, 1.190072, 1.619479, 2.523918", \
                  "0.2739153, 0.2987974, 0.3219921, 0.3662421, 0.4060775, 0.4772477, 0.6053577, 0.7201462, 0.9310112, 1.332857, 1.732378, 2.587748") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02414956, 0.02847527, 0.0326319, 0.0410089, 0.0491922, 0.06529671, 0.09835234, 0.131372, 0.1971132, 0.3350471, 0.472634, 0.747663", \
                  "0.03321144, 0.03749602, 0.04163209, 0.05004949, 0.05828353, 0.07447431, 0.1077207, 0.1406582, 0.2062679, 0.3426523, 0.480796, 0.7558701", \
                  "0.04064157, 0.04609692, 0.05079308, 0.05927411, 0.06750135, 0.08373297, 0.1170405, 0.1500828, 0.2158345, 0.3519542, 0.4886172, 0.7635233", \
                  "0.05028341, 0.05734405, 0.0634508, 0.07423948, 0.08335271, 0.09962028, 0.1329257, 0.1660458, 0.2319287, 0.368545, 0.5046596, 0.776951", \
                  "0.05782392, 0.06619605, 0.07346663, 0.08637191, 0.09728007, 0.1155477, 0.1488914, 0.1819627, 0.2479478, 0.3846895, 0.5211069, 0.792561", \
                  "0.06962262, 0.08008715, 0.0892631, 0.1056571, 0.1195829, 0.1429467, 0.1809323, 0.2140011, 0.2799602, 0.4169398, 0.5534095, 0.8259351", \
                  "0.08442879, 0.09766036, 0.1093324, 0.1303202, 0.1483098, 0.1786995, 0.2282595, 0.2677387, 0.3347096, 0.4714891, 0.6082341, 0.8814062", \
                  "0.09578153, 0.1111984, 0.1248394, 0.1495101, 0.1707767, 0.206816, 0.2660389, 0.3133878, 0.3894055, 0.5263469, 0.6629411, 0.9365662", \
                  "0.1130444, 0.1319384, 0.1487367, 0.1792707, 0.2057504, 0.2509594, 0.3259258, 0.3863115, 0.4834654, 0.6360614, 0.7725946, 1.046016", \
                  "0.1341248, 0.157515, 0.1783591, 0.2164789, 0.2496944, 0.3068403, 0.4025454, 0.4803348, 0.6065468, 0.8049753, 0.9592346, 1.232612", \
                  "0.1497868, 0.1766729, 0.2007439, 0.2448386, 0.2833856, 0.3499514, 0.4621277, 0.5539097, 0.7037438, 0.9407202, 1.125632, 1.419906", \
                  "0.1728568, 0.2053163, 0.2344087, 0.287918, 0.3349147, 0.4163308, 0.5546204, 0.668659, 0.856429, 1.156791, 1.392831, 1.766325") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01625019, 0.02165994, 0.02698668, 0.03799211, 0.04895525, 0.07086757, 0.1165075, 0.1621173, 0.2530965, 0.4429815, 0.6322448, 1.011815", \
                  "0.01892946, 0.0232894, 0.02793322, 0.03821663, 0.04902051, 0.07092984, 0.1165333, 0.1620234, 0.2533335, 0.4430439, 0.6323601, 1.011816", \
                  "0.0243151, 0.02788365, 0.03175205, 0.04070892, 0.05039489, 0.07115807, 0.1165633, 0.1621852, 0.2532771, 0.4427942, 0.6325478, 1.011809", \
                  "0.03270992, 0.03721156, 0.0411295, 0.04846969, 0.05651212, 0.07478583, 0.1168854, 0.1621892, 0.2531077, 0.4429719, 0.632032, 1.01142", \
                  "0.04013881, 0.04546163, 0.05006181, 0.05824639, 0.06537884, 0.08133984, 0.1201869, 0.1630247, 0.2533148, 0.4429198, 0.6325981, 1.010679", \
                  "0.05328547, 0.06011342, 0.0658974, 0.0761335, 0.08481511, 0.09947967, 0.1323648, 0.1702821, 0.2546399, 0.4430582, 0.6319229, 1.011775", \
                  "0.07253732, 0.08150552, 0.08910597, 0.1023442, 0.113467, 0.1320786, 0.1630431, 0.1943919, 0.2678359, 0.4437111, 0.6320691, 1.010954", \
                  "0.0895215, 0.1003425, 0.1094671, 0.1253735, 0.1386056, 0.1607674, 0.1969888, 0.2265422, 0.2910301, 0.4537863, 0.633856, 1.011723", \
                  "0.1196099, 0.1335991, 0.1453984, 0.1658485, 0.1828493, 0.2109195, 0.2565709, 0.2931372, 0.3532692, 0.4918204, 0.6539562, 1.013338", \
                  "0.1644944, 0.1829455, 0.1984544, 0.2254059, 0.2477197, 0.2844826, 0.3435505, 0.3905915, 0.466778, 0.5921591, 0.7285559, 1.045961", \
                  "0.2050787, 0.2273003, 0.2459703, 0.2783836, 0.3051309, 0.3492652, 0.4200758, 0.4761328, 0.5662935, 0.7093827, 0.8307652, 1.114845", \
                  "0.2795652, 0.3078392, 0.3319462, 0.3734695, 0.4079992, 0.4646934, 0.5551359, 0.6265314, 0.7411049, 0.9213596, 1.063546, 1.307768") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03509936, 0.04514842, 0.05494399, 0.07490392, 0.09454019, 0.1333862, 0.2135457, 0.2935966, 0.4535366, 0.7866525, 1.119525, 1.78534", \
                  "0.04181899, 0.05150166, 0.06114334, 0.08103261, 0.1007413, 0.1397947, 0.2203193, 0.3004087, 0.4602471, 0.7926577, 1.125915, 1.79184", \
                  "0.04881267, 0.05886892, 0.06829871, 0.08796062, 0.10757, 0.1465938, 0.2272188, 0.3074446, 0.4674665, 0.7998172, 1.132212, 1.798007", \
                  "0.05680872, 0.06975338, 0.08092909, 0.10061, 0.1199885, 0.1587631, 0.2392863, 0.3196015, 0.4797729, 0.8123251, 1.144424, 1.809737", \
                  "0.06317005, 0.07793797, 0.09072359, 0.1134975, 0.1328831, 0.1713891, 0.2516487, 0.3318753, 0.492094, 0.8247671, 1.157086, 1.820992", \
                  "0.07345166, 0.09097803, 0.1062916, 0.1337245, 0.1572757, 0.1974468, 0.2771151, 0.3570514, 0.5170392, 0.8497612, 1.182221, 1.846394", \
                  "0.08715149, 0.1081217, 0.126529, 0.1597954, 0.1886135, 0.2379957, 0.3217716, 0.4010906, 0.5603926, 0.892716, 1.225214, 1.889725", \
                  "0.09827174, 0.1219764, 0.1427812, 0.1804766, 0.2132911, 0.2699068, 0.3655239, 0.4460296, 0.6045411, 0.9361549, 1.268345, 1.932768", \
                  "0.1163795, 0.1444565, 0.1690893, 0.2137045, 0.2526453, 0.3202577, 0.4357028, 0.5315529, 0.6944523, 1.024162, 1.355492, 2.019471", \
                  "0.1405882, 0.1743851, 0.2040078, 0.2576314, 0.3044135, 0.3857216, 0.5257805, 0.6433233, 0.8402406, 1.177165, 1.506506, 2.168341", \
                  "0.1604026, 0.1987136, 0.2323011, 0.2931229, 0.3461171, 0.438235, 0.5970679, 0.7311263, 0.9573085, 1.331685, 1.659921, 2.31926", \
                  "0.1932877, 0.2386035, 0.2785002, 0.3507035, 0.4136616, 0.5230242, 0.7114511, 0.8707607, 1.141659, 1.594906, 1.966413, 2.625376") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03047883, 0.04367547, 0.05683263, 0.08417692, 0.1115393, 0.1662237, 0.2799655, 0.3936987, 0.6210421, 1.094449, 1.567737, 2.514619", \
                  "0.03197482, 0.04377506, 0.05679941, 0.08417974, 0.1115482, 0.1662035, 0.2799132, 0.3937039, 0.6210423, 1.094465, 1.56785, 2.514608", \
                  "0.03714119, 0.04745702, 0.05877395, 0.08422962, 0.1115256, 0.1662282, 0.2799684, 0.3937029, 0.6211464, 1.094381, 1.567646, 2.514212", \
                  "0.04695113, 0.05643994, 0.06624773, 0.08891409, 0.1135112, 0.1662214, 0.27993, 0.3936516, 0.6210974, 1.094461, 1.567867, 2.514061", \
                  "0.05317702, 0.06574887, 0.07554139, 0.09621792, 0.1189818, 0.1683569, 0.2799513, 0.3936074, 0.6210343, 1.094528, 1.567772, 2.514419", \
                  "0.06448898, 0.07893201, 0.09167517, 0.1142703, 0.1344817, 0.1790395, 0.2824186, 0.3936524, 0.6210856, 1.094507, 1.567865, 2.514385", \
                  "0.08148113, 0.09830097, 0.1132333, 0.140596, 0.1645672, 0.2061002, 0.2990133, 0.4012566, 0.6211953, 1.094474, 1.56777, 2.514506", \
                  "0.09682509, 0.1155701, 0.1321832, 0.1627114, 0.1895825, 0.236589, 0.3237884, 0.4189485, 0.6267983, 1.09449, 1.567913, 2.514558", \
                  "0.1246109, 0.1464957, 0.1658354, 0.2011872, 0.2325622, 0.2875701, 0.3831101, 0.4696826, 0.6588909, 1.098341, 1.567946, 2.514648", \
                  "0.1669432, 0.1931855, 0.2162322, 0.258046, 0.294966, 0.3598469, 0.4736216, 0.5705015, 0.7451129, 1.14386, 1.581144, 2.514721", \
                  "0.2058555, 0.2355569, 0.2617052, 0.3089174, 0.3502655, 0.4229912, 0.5503269, 0.6594869, 0.8464375, 1.219019, 1.628942, 2.520334", \
                  "0.2787345, 0.3136966, 0.3445888, 0.4006677, 0.4495345, 0.5346723, 0.6834131, 0.8111203, 1.031043, 1.409397, 1.782819, 2.601059") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02060359, 0.02481013, 0.02887825, 0.03710956, 0.04518007, 0.06111268, 0.09401462, 0.1269126, 0.1927095, 0.330271, 0.4678992, 0.7428221", \
                  "0.0286609, 0.03374004, 0.03783431, 0.04610066, 0.05424253, 0.07032996, 0.103418, 0.1363162, 0.2018299, 0.3381501, 0.4762951, 0.7512661", \
                  "0.03419996, 0.04074792, 0.04615284, 0.05526476, 0.06339366, 0.07951389, 0.1127085, 0.1456759, 0.211392, 0.3475336, 0.4840182, 0.7589315", \
                  "0.04111036, 0.04964874, 0.05674695, 0.06885033, 0.07875357, 0.09531334, 0.1285452, 0.1615733, 0.2274748, 0.3640284, 0.5001934, 0.772463", \
                  "0.04634546, 0.05647649, 0.06495891, 0.07950176, 0.09141749, 0.1108766, 0.1443857, 0.1774826, 0.2433497, 0.3800667, 0.5165554, 0.7880694", \
                  "0.05420517, 0.0669437, 0.07767647, 0.09617985, 0.1114724, 0.1365187, 0.1762149, 0.2094075, 0.2753516, 0.412283, 0.5488445, 0.8213354", \
                  "0.06342447, 0.07963005, 0.09333245, 0.1171285, 0.1369383, 0.1696022, 0.2216127, 0.2624445, 0.3299113, 0.4668105, 0.6035897, 0.8767922", \
                  "0.06985942, 0.08884122, 0.1049634, 0.1330416, 0.1565254, 0.1953909, 0.257703, 0.306663, 0.3843609, 0.5215316, 0.6581988, 0.9318096", \
                  "0.07835029, 0.1017866, 0.1217915, 0.1568048, 0.1862137, 0.2352033, 0.3143408, 0.3769792, 0.4765419, 0.6310485, 0.7675976, 1.041139", \
                  "0.0858947, 0.1151319, 0.1402133, 0.1843438, 0.2216262, 0.2840631, 0.3857266, 0.466734, 0.5965358, 0.7980788, 0.9538776, 1.227516", \
                  "0.08894722, 0.122736, 0.1518101, 0.2032446, 0.2467885, 0.3200666, 0.4399448, 0.5360539, 0.6905589, 0.931905, 1.118747, 1.414717", \
                  "0.08811127, 0.1289985, 0.164449, 0.2273454, 0.2809702, 0.37159, 0.520978, 0.6414389, 0.8365352, 1.143609, 1.382788, 1.759419") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01113929, 0.01640213, 0.02165334, 0.03257763, 0.04354519, 0.06535666, 0.1109076, 0.1564654, 0.2474721, 0.4367367, 0.6263992, 1.005559", \
                  "0.01564231, 0.01916956, 0.02335264, 0.03306127, 0.04349727, 0.06538785, 0.1108882, 0.1564877, 0.2473143, 0.4369189, 0.6264692, 1.005561", \
                  "0.02097772, 0.02484285, 0.02809176, 0.03622528, 0.04549165, 0.06576499, 0.1108826, 0.1564039, 0.247559, 0.436641, 0.6262266, 1.005507", \
                  "0.02871578, 0.03364006, 0.03783654, 0.04504971, 0.05253241, 0.06986388, 0.1115644, 0.1564475, 0.2475395, 0.4370764, 0.6262516, 1.004909", \
                  "0.0355887, 0.04145786, 0.04634302, 0.05495075, 0.06209564, 0.07709769, 0.1150039, 0.1575269, 0.2473782, 0.4366267, 0.6265928, 1.004809", \
                  "0.04785805, 0.05533397, 0.06155697, 0.07228708, 0.08128664, 0.09631635, 0.127902, 0.1652321, 0.2489179, 0.4368668, 0.6261535, 1.005626", \
                  "0.06610486, 0.07589605, 0.08397154, 0.09784298, 0.1093625, 0.1284107, 0.1595771, 0.1903391, 0.2626987, 0.4380036, 0.6263107, 1.005077", \
                  "0.08242021, 0.09420684, 0.1039015, 0.1204777, 0.1341161, 0.1567551, 0.1934444, 0.2230609, 0.2865282, 0.4480308, 0.6281677, 1.005282", \
                  "0.1117676, 0.1269473, 0.1394395, 0.1606629, 0.1780564, 0.2066843, 0.2528186, 0.2896239, 0.349706, 0.4868496, 0.6486539, 1.00684", \
                  "0.1563286, 0.1761321, 0.1925563, 0.2204749, 0.2432809, 0.2805105, 0.3398788, 0.3871643, 0.4632706, 0.5882286, 0.7239336, 1.04065", \
                  "0.1972108, 0.2207265, 0.2404077, 0.273946, 0.3014566, 0.346171, 0.4171541, 0.4729895, 0.5632193, 0.7059927, 0.8271794, 1.109933", \
                  "0.2733016, 0.302522, 0.3274845, 0.3703008, 0.405654, 0.4633545, 0.5542782, 0.6254593, 0.7391447, 0.9189135, 1.060569, 1.303667") ;
        }
      }
    }
  }
}

/* Generated file, written by btikit char --corner typ_1p20V_25C --cells sg13g2_inv_1 sg13g2_nand2_1 sg13g2_nor2_1 --out liberty/sample/typ_1p20V_25C.lib */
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
      capacitance : 0.003748892 ;
      rise_capacitance : 0.003748767 ;
      fall_capacitance : 0.003748892 ;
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
          values ("0.01940419, 0.02414166, 0.02876973, 0.03819092, 0.04745986, 0.06580119, 0.1036711, 0.1414137, 0.2167706, 0.3733971, 0.5298936, 0.8430499", \
                  "0.02758571, 0.03354088, 0.03814364, 0.0475044, 0.05678784, 0.07519792, 0.1131858, 0.1510049, 0.226473, 0.3832825, 0.5399474, 0.8530717", \
                  "0.03314189, 0.04086008, 0.04700229, 0.05709459, 0.06633899, 0.08473721, 0.1227607, 0.1606232, 0.2361507, 0.3930496, 0.5498044, 0.8630937", \
                  "0.04011739, 0.05032419, 0.05846184, 0.07192109, 0.08273403, 0.1011998, 0.1392108, 0.1770914, 0.252671, 0.4096543, 0.5664916, 0.8799551", \
                  "0.04539013, 0.05763862, 0.06745844, 0.08372952, 0.09678233, 0.1177357, 0.155719, 0.193597, 0.2691894, 0.426213, 0.5830923, 0.8966493", \
                  "0.05335017, 0.06885588, 0.08144213, 0.1024605, 0.1193749, 0.1465172, 0.1889275, 0.2267892, 0.3023718, 0.4594171, 0.6163364, 0.9299893", \
                  "0.06290141, 0.08258796, 0.09876381, 0.1261409, 0.1483969, 0.184277, 0.2401439, 0.2833742, 0.3591022, 0.5161189, 0.6730377, 0.9867354", \
                  "0.06984571, 0.09281813, 0.1118165, 0.1442367, 0.1708234, 0.2139963, 0.2814803, 0.3336206, 0.4159178, 0.5729472, 0.7298286, 1.043513", \
                  "0.07970374, 0.1078616, 0.1313174, 0.1716986, 0.2051667, 0.2601581, 0.347157, 0.4146457, 0.5204179, 0.6866887, 0.8435725, 1.157163", \
                  "0.09021119, 0.1250269, 0.1542203, 0.2048553, 0.2471872, 0.3174923, 0.4305702, 0.5193564, 0.659095, 0.8724267, 1.037477, 1.351132", \
                  "0.0966233, 0.1366439, 0.1703493, 0.2290675, 0.2783888, 0.3607691, 0.494563, 0.6006998, 0.7689725, 1.026563, 1.223421, 1.545251", \
                  "0.1032075, 0.1512995, 0.1920901, 0.2635703, 0.3239483, 0.4254478, 0.5920351, 0.7258271, 0.9407173, 1.273296, 1.527942, 1.924577") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01092794, 0.01703418, 0.02334704, 0.03649444, 0.04964074, 0.07593874, 0.1306491, 0.1853604, 0.2947822, 0.5224967, 0.7502072, 1.205599", \
                  "0.01630929, 0.02028941, 0.02520722, 0.03686965, 0.04964275, 0.07593827, 0.130646, 0.1853576, 0.2947812, 0.5224823, 0.7502082, 1.205645", \
                  "0.02156082, 0.02629278, 0.0300826, 0.03994576, 0.05123076, 0.07598443, 0.1306455, 0.1853559, 0.2947779, 0.5224981, 0.7502066, 1.205633", \
                  "0.02890058, 0.03504842, 0.04003415, 0.04848722, 0.05781214, 0.07944898, 0.1307283, 0.1853584, 0.2947759, 0.522502, 0.7502084, 1.205635", \
                  "0.03517977, 0.04261872, 0.04855267, 0.05857166, 0.0668673, 0.08590937, 0.1331338, 0.1854515, 0.2947717, 0.5224927, 0.7502179, 1.205639", \
                  "0.04590494, 0.05561953, 0.06332408, 0.07606379, 0.08641254, 0.1036432, 0.1440775, 0.1911011, 0.2949252, 0.5224981, 0.7502192, 1.205635", \
                  "0.06118405, 0.07395439, 0.08420974, 0.1011409, 0.1146683, 0.1365277, 0.172797, 0.2125348, 0.304669, 0.5225034, 0.7502154, 1.205656", \
                  "0.07449078, 0.08968904, 0.1020112, 0.1225319, 0.1389552, 0.1652132, 0.2067111, 0.2420511, 0.3244976, 0.5272176, 0.7502017, 1.205638", \
                  "0.09800987, 0.1170879, 0.1327035, 0.159046, 0.180385, 0.2145648, 0.2675219, 0.3089573, 0.3805929, 0.5578366, 0.7613687, 1.20565", \
                  "0.1332587, 0.1573296, 0.1772501, 0.2111943, 0.2390273, 0.2842355, 0.3545658, 0.4086161, 0.4941631, 0.6458061, 0.8217995, 1.223586", \
                  "0.1654338, 0.1933466, 0.2166616, 0.256672, 0.2896877, 0.3437513, 0.4288679, 0.4943927, 0.5967798, 0.7568517, 0.9117177, 1.276809", \
                  "0.2253019, 0.2589412, 0.2874947, 0.3370967, 0.3784189, 0.4466666, 0.5557572, 0.6409238, 0.773909, 0.976429, 1.134667, 1.444042") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01805275, 0.02190034, 0.02561446, 0.03312798, 0.04050147, 0.0550848, 0.08520579, 0.1152317, 0.1751859, 0.2997835, 0.4242729, 0.6733288", \
                  "0.02621914, 0.03140402, 0.03545035, 0.04295798, 0.0503701, 0.06503328, 0.09525788, 0.1253461, 0.1853944, 0.3101673, 0.4348262, 0.6838999", \
                  "0.03203908, 0.03880548, 0.04417294, 0.05302369, 0.06041292, 0.07508001, 0.1053489, 0.135472, 0.195568, 0.3204186, 0.4451549, 0.6944415", \
                  "0.03962895, 0.04865098, 0.05581797, 0.0676216, 0.0770579, 0.09238715, 0.122646, 0.1527922, 0.2129305, 0.3378484, 0.4626573, 0.7121056", \
                  "0.04558456, 0.05649789, 0.06520016, 0.07954815, 0.09100244, 0.1093227, 0.1399931, 0.170128, 0.2302741, 0.3552246, 0.4800648, 0.7295884", \
                  "0.05494755, 0.06896299, 0.08023865, 0.09893586, 0.1138919, 0.1377664, 0.1747444, 0.2050053, 0.2651066, 0.3900601, 0.5149236, 0.7645298", \
                  "0.06687367, 0.0849675, 0.09968515, 0.1243461, 0.1442227, 0.1760518, 0.2252252, 0.2630316, 0.324702, 0.4495437, 0.5743971, 0.824002", \
                  "0.07615691, 0.09749839, 0.1149725, 0.144473, 0.168426, 0.2069872, 0.2667188, 0.3125504, 0.3841538, 0.5091678, 0.6339348, 0.8835185", \
                  "0.0906125, 0.1171251, 0.1390054, 0.1762809, 0.2068464, 0.2565457, 0.3342469, 0.3940122, 0.487059, 0.6287637, 0.7532928, 1.002653", \
                  "0.1088284, 0.1420196, 0.1696264, 0.2170555, 0.2563033, 0.3207826, 0.4230352, 0.5024338, 0.626368, 0.813955, 0.956789, 1.206154", \
                  "0.1228724, 0.1612991, 0.1934323, 0.2489248, 0.2950968, 0.3714165, 0.493579, 0.5892728, 0.7395099, 0.9672006, 1.139964, 1.410247", \
                  "0.1445995, 0.1911687, 0.2304212, 0.2987029, 0.355909, 0.451167, 0.6053552, 0.7275611, 0.9215259, 1.218008, 1.443017, 1.791208") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.008188507, 0.01254938, 0.01723806, 0.02700395, 0.03676929, 0.05630052, 0.09693687, 0.1375723, 0.218846, 0.3879656, 0.5571108, 0.8953786", \
                  "0.01312987, 0.01600469, 0.01938799, 0.02767325, 0.03682902, 0.05629969, 0.09693469, 0.1375694, 0.2188448, 0.3879639, 0.5571124, 0.8953384", \
                  "0.01772167, 0.02143125, 0.02437335, 0.03101564, 0.03893253, 0.05667004, 0.09693286, 0.1375697, 0.2188398, 0.3879783, 0.5571091, 0.8953801", \
                  "0.02455597, 0.02942983, 0.03331318, 0.03987607, 0.04596889, 0.06088592, 0.09749539, 0.137566, 0.2188464, 0.38798, 0.5571015, 0.8953765", \
                  "0.03052808, 0.03649315, 0.04117473, 0.04894934, 0.05534032, 0.06788263, 0.1008231, 0.1383174, 0.2188327, 0.38798, 0.5571043, 0.8953709", \
                  "0.04093206, 0.04886056, 0.05503517, 0.06508675, 0.07313546, 0.0863043, 0.1130933, 0.1457926, 0.2199385, 0.3879807, 0.5570906, 0.8953423", \
                  "0.0559958, 0.06669227, 0.07507881, 0.08866982, 0.0993731, 0.1164249, 0.1435043, 0.16939, 0.232915, 0.3887224, 0.5570895, 0.8953497", \
                  "0.06922881, 0.08221482, 0.09247016, 0.1091769, 0.1223176, 0.1430405, 0.1751809, 0.2006365, 0.255096, 0.3972407, 0.557718, 0.8953544", \
                  "0.09274609, 0.1094806, 0.1228283, 0.1447899, 0.1621926, 0.1896045, 0.2312984, 0.2633857, 0.314927, 0.4334094, 0.5761861, 0.89583", \
                  "0.1281114, 0.1498019, 0.1673074, 0.1964184, 0.219736, 0.2567891, 0.3131279, 0.3557215, 0.4221124, 0.5283116, 0.6454994, 0.9261142", \
                  "0.160424, 0.1860212, 0.2068772, 0.2418305, 0.2700194, 0.3151356, 0.3842883, 0.4365227, 0.5169149, 0.6400457, 0.7422947, 0.988919", \
                  "0.2204888, 0.2520475, 0.2781983, 0.3225983, 0.3587773, 0.4172198, 0.5079263, 0.5770709, 0.6831754, 0.8416933, 0.9633099, 1.170727") ;
        }
      }
    }
  }
  cell (sg13g2_nand2_1) {
    area : 7.2576 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003749117 ;
      rise_capacitance : 0.003749117 ;
      fall_capacitance : 0.003749083 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003693367 ;
      rise_capacitance : 0.003693367 ;
      fall_capacitance : 0.003621917 ;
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
          values ("0.02213661, 0.02692209, 0.03156505, 0.04099046, 0.05025359, 0.06858304, 0.1064381, 0.1441748, 0.2195272, 0.3761543, 0.5326728, 0.8459022", \
                  "0.03105821, 0.03622011, 0.04081816, 0.0502631, 0.05958165, 0.07801391, 0.1160027, 0.1538151, 0.2292777, 0.3860738, 0.542749, 0.8558806", \
                  "0.03752879, 0.04440498, 0.05008094, 0.05976039, 0.06907087, 0.08752877, 0.1255863, 0.1634489, 0.2389714, 0.3958615, 0.5526153, 0.865905", \
                  "0.04576373, 0.05484968, 0.06236381, 0.07509651, 0.08546591, 0.1039143, 0.1420081, 0.179914, 0.2555023, 0.4124829, 0.5693034, 0.8827783", \
                  "0.05203286, 0.06296745, 0.07203723, 0.08743308, 0.09999464, 0.1203684, 0.1584667, 0.1963914, 0.2720136, 0.4290493, 0.5859212, 0.8994758", \
                  "0.06149789, 0.07544349, 0.08710546, 0.1070263, 0.1233131, 0.1497496, 0.1915691, 0.2295099, 0.3051577, 0.4622469, 0.6191674, 0.9328181", \
                  "0.07277379, 0.090645, 0.1057371, 0.1317908, 0.1532675, 0.1882553, 0.2432494, 0.2860291, 0.3617977, 0.5189085, 0.6758506, 0.9895655", \
                  "0.08085779, 0.1018494, 0.1196684, 0.1506411, 0.1763672, 0.2185271, 0.2850093, 0.3366425, 0.4185033, 0.5756632, 0.7325978, 1.04633", \
                  "0.09203256, 0.1180032, 0.1401748, 0.1789917, 0.2115292, 0.2654065, 0.3512603, 0.4181668, 0.5233168, 0.6892651, 0.8462312, 1.159925", \
                  "0.1031946, 0.1356391, 0.1634836, 0.2125245, 0.2539367, 0.3231543, 0.4350883, 0.5232745, 0.6623655, 0.8750691, 1.039913, 1.353717", \
                  "0.1091579, 0.1467326, 0.1790816, 0.2362628, 0.2847423, 0.3661705, 0.4989887, 0.6046025, 0.7723016, 1.029325, 1.225879, 1.547647", \
                  "0.1130252, 0.1586836, 0.1981754, 0.2683291, 0.3280968, 0.429044, 0.5952164, 0.7288138, 0.9434757, 1.275826, 1.530318, 1.926741") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01407784, 0.02038937, 0.02670158, 0.03984881, 0.05299721, 0.0792937, 0.1340043, 0.1887142, 0.2981367, 0.5258355, 0.7535547, 1.208994", \
                  "0.01807518, 0.02263439, 0.02788233, 0.0399599, 0.05299726, 0.07929385, 0.1340047, 0.1887171, 0.2981367, 0.5258539, 0.7535641, 1.209008", \
                  "0.02408315, 0.02795496, 0.03215691, 0.04251341, 0.05411343, 0.07929125, 0.1340041, 0.1887145, 0.2981295, 0.5258536, 0.7535698, 1.208971", \
                  "0.03231161, 0.03763885, 0.04218161, 0.05044463, 0.06011633, 0.08221202, 0.1340067, 0.1887164, 0.2981306, 0.5258369, 0.753572, 1.208975", \
                  "0.0394527, 0.04584623, 0.05120048, 0.06057108, 0.06878314, 0.08829734, 0.1360992, 0.188746, 0.2981281, 0.5258507, 0.7535507, 1.208981", \
                  "0.0517485, 0.06008096, 0.06697759, 0.07878601, 0.08862878, 0.1055425, 0.1465493, 0.1939436, 0.2982251, 0.5258538, 0.7535535, 1.208977", \
                  "0.06928021, 0.08031315, 0.08949711, 0.1051117, 0.1178833, 0.138911, 0.1747933, 0.2148713, 0.3074959, 0.5258461, 0.7535768, 1.208998", \
                  "0.08449908, 0.09771509, 0.1087904, 0.1277259, 0.1431845, 0.168345, 0.2088241, 0.2441107, 0.3270029, 0.5303099, 0.7535783, 1.209011", \
                  "0.1112278, 0.1279901, 0.1421323, 0.1665267, 0.1866199, 0.2192697, 0.2706878, 0.3113893, 0.3827617, 0.5605017, 0.764388, 1.208971", \
                  "0.1507927, 0.1722762, 0.1905219, 0.2221736, 0.2484778, 0.2916702, 0.3597304, 0.4125876, 0.4969204, 0.6482013, 0.8244223, 1.226631", \
                  "0.1863962, 0.2116439, 0.2331949, 0.270758, 0.3020993, 0.3538666, 0.4361843, 0.5001183, 0.6007725, 0.7593573, 0.9142399, 1.279644", \
                  "0.2515087, 0.2826058, 0.309422, 0.3565464, 0.3961211, 0.4618502, 0.5675224, 0.6504819, 0.7808075, 0.9807719, 1.137846, 1.446838") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02912936, 0.03614258, 0.04295286, 0.05680288, 0.0704374, 0.0974483, 0.1532755, 0.2089465, 0.3201406, 0.5513107, 0.7823971, 1.244572", \
                  "0.03735013, 0.04421265, 0.05099724, 0.06491484, 0.07864556, 0.1058145, 0.1618357, 0.2176147, 0.3289437, 0.5603239, 0.7915403, 1.253779", \
                  "0.04496651, 0.05294278, 0.05961216, 0.07343961, 0.08715928, 0.1143685, 0.1704866, 0.2263338, 0.3377452, 0.5692287, 0.800542, 1.262941", \
                  "0.05476803, 0.06493063, 0.07354546, 0.08850759, 0.1021151, 0.1292544, 0.1853998, 0.241302, 0.3527976, 0.5843873, 0.815784, 1.278355", \
                  "0.06258518, 0.07460345, 0.08477636, 0.1024984, 0.1173813, 0.1443727, 0.2004381, 0.2563396, 0.3678692, 0.5995218, 0.8309609, 1.293621", \
                  "0.07505699, 0.09012432, 0.1029235, 0.1252018, 0.1438416, 0.1749716, 0.23093, 0.2867268, 0.3982126, 0.6298941, 0.8613795, 1.324126", \
                  "0.09131826, 0.1103379, 0.1266196, 0.1551361, 0.179041, 0.218798, 0.2835581, 0.3391457, 0.4503396, 0.6818705, 0.913331, 1.376106", \
                  "0.1043468, 0.1264687, 0.1454897, 0.1790024, 0.2072411, 0.254302, 0.3306731, 0.3920492, 0.5029074, 0.7341086, 0.9654628, 1.42817", \
                  "0.1253862, 0.1524249, 0.175772, 0.21716, 0.252312, 0.3113324, 0.4074527, 0.4842816, 0.6089114, 0.8392228, 1.070173, 1.532553", \
                  "0.1533213, 0.1867492, 0.215702, 0.2672468, 0.3112808, 0.3858273, 0.5085827, 0.6071448, 0.7662222, 1.019936, 1.249863, 1.711258", \
                  "0.1760316, 0.2145195, 0.2479277, 0.3075375, 0.3585918, 0.4453501, 0.5892956, 0.705681, 0.8940005, 1.192065, 1.430904, 1.890973", \
                  "0.2133305, 0.2598026, 0.3002858, 0.3727486, 0.4349961, 0.5411527, 0.7185549, 0.863372, 1.099731, 1.474712, 1.770191, 2.252801") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.0194625, 0.02803974, 0.03660289, 0.05441781, 0.07222486, 0.1078316, 0.1819051, 0.2559718, 0.4041008, 0.712366, 1.02063, 1.637156", \
                  "0.0211593, 0.02856459, 0.03658603, 0.05441799, 0.07222623, 0.1078336, 0.1819049, 0.2559719, 0.4040979, 0.7123738, 1.020634, 1.637175", \
                  "0.0260282, 0.03211498, 0.03904645, 0.05499915, 0.07222038, 0.1078334, 0.1819051, 0.2559679, 0.4041036, 0.712369, 1.020638, 1.637181", \
                  "0.03417396, 0.0410245, 0.04662344, 0.06005952, 0.07518913, 0.1082237, 0.1819056, 0.2559709, 0.4041022, 0.7123693, 1.020627, 1.637184", \
                  "0.0410698, 0.04885755, 0.05560446, 0.0677413, 0.08115139, 0.1114345, 0.1818992, 0.2559676, 0.4041035, 0.7123758, 1.020633, 1.63718", \
                  "0.05310007, 0.06277802, 0.07095639, 0.08541753, 0.09777332, 0.1234418, 0.1866061, 0.256553, 0.4041052, 0.7123762, 1.020647, 1.637158", \
                  "0.07026442, 0.08272408, 0.09319521, 0.1113269, 0.1265883, 0.1527426, 0.205999, 0.2679609, 0.4054719, 0.712362, 1.020648, 1.637175", \
                  "0.08514125, 0.09986276, 0.112287, 0.1337728, 0.1516717, 0.181683, 0.2333171, 0.288578, 0.4154183, 0.7123682, 1.020646, 1.637185", \
                  "0.1113165, 0.129649, 0.1452091, 0.1723045, 0.1949008, 0.2323132, 0.2935931, 0.3446623, 0.4537603, 0.7232735, 1.020821, 1.637165", \
                  "0.150227, 0.1733185, 0.1929808, 0.2274224, 0.2563734, 0.3045296, 0.3822894, 0.4447845, 0.5493581, 0.780516, 1.048314, 1.63747", \
                  "0.1853498, 0.2122586, 0.2352329, 0.2755531, 0.3095641, 0.3664588, 0.4586943, 0.5321664, 0.652078, 0.865765, 1.107961, 1.6577", \
                  "0.2497124, 0.282655, 0.3109415, 0.3607787, 0.4029319, 0.4737692, 0.5897964, 0.6825602, 0.8318192, 1.071937, 1.281514, 1.763352") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02610546, 0.03086132, 0.0354847, 0.04490188, 0.05417823, 0.07254879, 0.1104769, 0.1482624, 0.2236788, 0.3803619, 0.5368861, 0.8500447", \
                  "0.03550809, 0.04023147, 0.04486836, 0.05433164, 0.06365021, 0.08208459, 0.120093, 0.1579302, 0.2334254, 0.3902645, 0.5469571, 0.8600804", \
                  "0.04377542, 0.04954958, 0.05445621, 0.06391876, 0.0732462, 0.09170309, 0.1297521, 0.1676149, 0.2431518, 0.4000606, 0.5568294, 0.8701393", \
                  "0.05448851, 0.06208625, 0.06861696, 0.08008651, 0.08974008, 0.1082181, 0.1462902, 0.1841776, 0.2597503, 0.4167183, 0.5735527, 0.8870281", \
                  "0.06286552, 0.07200772, 0.07988095, 0.09370925, 0.105315, 0.1247523, 0.1628435, 0.2007398, 0.276325, 0.4333283, 0.5901897, 0.9037432", \
                  "0.07582421, 0.08753525, 0.09767809, 0.1155484, 0.1305606, 0.1554611, 0.1960821, 0.2339938, 0.3095839, 0.4666088, 0.6234926, 0.9371211", \
                  "0.09174382, 0.1068571, 0.1200527, 0.1434871, 0.1632814, 0.1961915, 0.2490218, 0.2906966, 0.3663805, 0.523385, 0.6802727, 0.9939369", \
                  "0.1035852, 0.1214031, 0.1370383, 0.1649792, 0.1887281, 0.2283894, 0.2922133, 0.3424725, 0.4232024, 0.5802578, 0.7371219, 1.050764", \
                  "0.1209328, 0.1430445, 0.1625578, 0.1976859, 0.2278018, 0.2785623, 0.360973, 0.4260441, 0.5292226, 0.6940112, 0.8508964, 1.164466", \
                  "0.1406053, 0.1682737, 0.1928043, 0.2372389, 0.2756178, 0.3409202, 0.448413, 0.5341445, 0.6705386, 0.8807477, 1.044771, 1.358425", \
                  "0.1538216, 0.1858856, 0.2143875, 0.2661825, 0.3110945, 0.3879041, 0.5154642, 0.61812, 0.7825075, 1.036413, 1.231498, 1.552494", \
                  "0.1702739, 0.2093206, 0.244125, 0.3076008, 0.3628779, 0.4579308, 0.6173409, 0.7470982, 0.9573694, 1.285473, 1.537925, 1.932316") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01821994, 0.02458009, 0.03092642, 0.04412802, 0.05731794, 0.08367625, 0.1384792, 0.193249, 0.3027498, 0.5305812, 0.7583723, 1.213905", \
                  "0.02038477, 0.02577055, 0.03149906, 0.04415364, 0.05732261, 0.08367576, 0.1384771, 0.1932517, 0.3027591, 0.5305841, 0.7583726, 1.213865", \
                  "0.0254523, 0.02987929, 0.03478458, 0.04598207, 0.05803453, 0.08369347, 0.1384747, 0.1932511, 0.3027543, 0.5305664, 0.7583681, 1.213902", \
                  "0.03404483, 0.03921045, 0.04356258, 0.05279707, 0.06316149, 0.08601332, 0.1384974, 0.1932523, 0.3027556, 0.5305805, 0.7583612, 1.213907", \
                  "0.04147966, 0.04759018, 0.05281536, 0.06198594, 0.07101536, 0.09150949, 0.1402148, 0.1932727, 0.3027583, 0.5305859, 0.758374, 1.213909", \
                  "0.05440046, 0.06228064, 0.06892124, 0.08047258, 0.09022621, 0.1076765, 0.1499699, 0.1979581, 0.3028105, 0.5305672, 0.7583751, 1.213905", \
                  "0.07271517, 0.08323132, 0.09205255, 0.1072088, 0.1197587, 0.1405959, 0.1771188, 0.2180545, 0.3115581, 0.5305888, 0.7583632, 1.213869", \
                  "0.08831906, 0.1010873, 0.111817, 0.1302278, 0.1453761, 0.1702287, 0.2105124, 0.2465327, 0.3305192, 0.5347863, 0.758348, 1.213891", \
                  "0.1150445, 0.1315719, 0.1455171, 0.1695369, 0.1893145, 0.221541, 0.2725775, 0.3131625, 0.3852907, 0.5643544, 0.7687781, 1.213909", \
                  "0.1533746, 0.1749847, 0.1933006, 0.2250295, 0.2513057, 0.2942788, 0.3619272, 0.4145788, 0.4987594, 0.6510329, 0.8280707, 1.231121", \
                  "0.1869711, 0.212714, 0.2345978, 0.2726358, 0.3042701, 0.3562628, 0.4384645, 0.5022184, 0.602685, 0.7613003, 0.9172124, 1.283693", \
                  "0.2468783, 0.2793507, 0.3070279, 0.3553261, 0.3957093, 0.4624912, 0.5691054, 0.6523104, 0.7826817, 0.9826078, 1.139704, 1.449945") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03505915, 0.04190067, 0.04858759, 0.06227879, 0.07582333, 0.1027384, 0.1584819, 0.2141131, 0.3252668, 0.5564621, 0.7875198, 1.249652", \
                  "0.04356327, 0.05038884, 0.05711057, 0.07090349, 0.08453966, 0.1115861, 0.167486, 0.2232119, 0.334502, 0.5659323, 0.7971911, 1.259266", \
                  "0.0515481, 0.05855153, 0.06525532, 0.07905565, 0.09272244, 0.1198356, 0.1758328, 0.2316147, 0.3429703, 0.574434, 0.8057982, 1.268484", \
                  "0.06220949, 0.07076644, 0.07848278, 0.09282312, 0.106504, 0.133669, 0.1897706, 0.2456279, 0.3570702, 0.5886236, 0.8200266, 1.282663", \
                  "0.07092119, 0.08082344, 0.08958878, 0.1057701, 0.1202326, 0.1474373, 0.2036081, 0.2595201, 0.3710355, 0.6026629, 0.8341061, 1.296816", \
                  "0.08467401, 0.09722543, 0.108092, 0.1276054, 0.1446544, 0.174817, 0.2313262, 0.2873224, 0.3989514, 0.6307101, 0.8622255, 1.325021", \
                  "0.1016639, 0.118268, 0.1324549, 0.1574066, 0.1786298, 0.2150142, 0.2782896, 0.33473, 0.4465314, 0.6784696, 0.9100814, 1.372986", \
                  "0.1145039, 0.1345288, 0.1515946, 0.1814358, 0.2065556, 0.2489157, 0.3205564, 0.381768, 0.4941346, 0.7262433, 0.957936, 1.420942", \
                  "0.1347584, 0.1601485, 0.1818474, 0.2198282, 0.2517083, 0.3049025, 0.3924142, 0.4647253, 0.5887465, 0.8217858, 1.053646, 1.516813", \
                  "0.1627671, 0.1946025, 0.2220224, 0.2703954, 0.311249, 0.3795663, 0.4909236, 0.5808228, 0.7300343, 0.984367, 1.216707, 1.6802", \
                  "0.1865715, 0.2234152, 0.2552481, 0.3116553, 0.3595351, 0.4399844, 0.5714925, 0.6771497, 0.8499193, 1.136131, 1.379552, 1.843601", \
                  "0.2259649, 0.2709992, 0.3100217, 0.3793918, 0.4385055, 0.5383339, 0.7026547, 0.835015, 1.04983, 1.395941, 1.680204, 2.169914") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01946732, 0.02804036, 0.0366032, 0.05441855, 0.07222638, 0.107833, 0.1819018, 0.2559729, 0.4040966, 0.7123747, 1.020643, 1.637172", \
                  "0.01960357, 0.02806279, 0.03660695, 0.05441784, 0.07222615, 0.1078327, 0.1819023, 0.2559713, 0.4041035, 0.7123629, 1.020642, 1.637181", \
                  "0.02178976, 0.02940844, 0.03733046, 0.05446706, 0.0722277, 0.1078311, 0.1819023, 0.2559699, 0.4041045, 0.7123759, 1.020638, 1.637159", \
                  "0.027101, 0.0344284, 0.04145629, 0.05713464, 0.0736143, 0.1079165, 0.1819055, 0.2559718, 0.4041033, 0.7123725, 1.020643, 1.637178", \
                  "0.03220425, 0.04002064, 0.04735731, 0.06179642, 0.07719552, 0.1098638, 0.1819099, 0.255969, 0.4040967, 0.7123602, 1.020644, 1.637185", \
                  "0.04237823, 0.05098361, 0.05885105, 0.07403187, 0.0882477, 0.1176611, 0.1850351, 0.2564406, 0.4041037, 0.712376, 1.020645, 1.637164", \
                  "0.05889842, 0.06888041, 0.07777958, 0.09441808, 0.1096797, 0.1383091, 0.1983826, 0.2644811, 0.4053871, 0.7123759, 1.020639, 1.637157", \
                  "0.07434573, 0.08556073, 0.09549481, 0.1137542, 0.1301433, 0.1601753, 0.21804, 0.279091, 0.4127168, 0.7123672, 1.020624, 1.63716", \
                  "0.1023274, 0.115712, 0.1275662, 0.1491099, 0.168011, 0.2015039, 0.2630819, 0.3204205, 0.4404737, 0.7214827, 1.021206, 1.63718", \
                  "0.1423721, 0.1593558, 0.1743326, 0.2012802, 0.2245306, 0.264632, 0.3345698, 0.3965384, 0.5117181, 0.7637079, 1.043067, 1.638265", \
                  "0.1763087, 0.1965474, 0.2144137, 0.2464187, 0.2738229, 0.3204769, 0.3996348, 0.4673508, 0.5889797, 0.8269144, 1.087275, 1.655416", \
                  "0.2360394, 0.2613285, 0.2838516, 0.3244045, 0.3591001, 0.4177081, 0.5149012, 0.5951589, 0.7325965, 0.9816058, 1.216725, 1.734668") ;
        }
      }
    }
  }
  cell (sg13g2_nor2_1) {
    area : 7.2576 ;
    pin (A) {
      direction : input ;
      capacitance : 0.003604517 ;
      rise_capacitance : 0.003604517 ;
      fall_capacitance : 0.003604475 ;
    }
    pin (B) {
      direction : input ;
      capacitance : 0.003749083 ;
      rise_capacitance : 0.003749083 ;
      fall_capacitance : 0.00374885 ;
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
          values ("0.04384707, 0.05338946, 0.06277949, 0.08207055, 0.1011833, 0.1391809, 0.2178943, 0.2964569, 0.4534497, 0.7799147, 1.106323, 1.759072", \
                  "0.05225103, 0.06172251, 0.07109375, 0.0904271, 0.1096141, 0.1477444, 0.226637, 0.3053069, 0.4624255, 0.7891355, 1.115578, 1.768254", \
                  "0.05995798, 0.0693779, 0.07870511, 0.09800086, 0.1171839, 0.1553497, 0.2343319, 0.3130661, 0.4702685, 0.7970604, 1.123712, 1.776922", \
                  "0.07042016, 0.08131054, 0.09106107, 0.1103109, 0.1294654, 0.1676252, 0.2466655, 0.3254659, 0.482762, 0.8096563, 1.136363, 1.78957", \
                  "0.0783931, 0.0905784, 0.1016141, 0.1223238, 0.1414813, 0.1796287, 0.2586872, 0.3375226, 0.494883, 0.8218596, 1.148608, 1.801882", \
                  "0.09053128, 0.1053386, 0.1184355, 0.1425946, 0.1642886, 0.203502, 0.2826033, 0.3614759, 0.518918, 0.8460176, 1.172839, 1.826198", \
                  "0.1044993, 0.1234315, 0.1398715, 0.1694422, 0.1952727, 0.2408817, 0.3232831, 0.4022505, 0.5597851, 0.8870184, 1.213934, 1.867412", \
                  "0.1142107, 0.1366637, 0.1560445, 0.19056, 0.2202858, 0.2718341, 0.3625849, 0.4430319, 0.6007048, 0.9280363, 1.255014, 1.908581", \
                  "0.1283889, 0.156384, 0.1805083, 0.2232895, 0.2598235, 0.3221859, 0.4287181, 0.5200555, 0.6825727, 1.01018, 1.337245, 1.990914", \
                  "0.1472561, 0.1817872, 0.2116935, 0.2649338, 0.3104603, 0.3879093, 0.5180681, 0.6268206, 0.8138835, 1.150316, 1.477615, 2.131406", \
                  "0.1629432, 0.2024599, 0.2367636, 0.2980082, 0.3505265, 0.4400135, 0.5900986, 0.7143703, 0.9246797, 1.289316, 1.618131, 2.272152", \
                  "0.1867848, 0.2344864, 0.2759835, 0.3501933, 0.4139291, 0.5227117, 0.7052678, 0.8558533, 1.107468, 1.531358, 1.893814, 2.553849") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02887108, 0.04155686, 0.05423257, 0.08060497, 0.1069634, 0.1596643, 0.2692911, 0.3789113, 0.5981435, 1.054374, 1.510605, 2.423056", \
                  "0.02892963, 0.04157251, 0.05423687, 0.08060504, 0.1069634, 0.1596644, 0.2692927, 0.3789127, 0.5981439, 1.054367, 1.510603, 2.423064", \
                  "0.03027357, 0.04208064, 0.05435185, 0.08061349, 0.1069647, 0.1596645, 0.2692927, 0.3789128, 0.5981416, 1.054373, 1.510591, 2.42306", \
                  "0.03555444, 0.04621683, 0.05751457, 0.08201575, 0.1073023, 0.1596673, 0.2692926, 0.3789127, 0.5981443, 1.054366, 1.510601, 2.42306", \
                  "0.04091537, 0.05223233, 0.06257554, 0.0856995, 0.1099531, 0.1603025, 0.2692935, 0.378911, 0.5981384, 1.054372, 1.510606, 2.423048", \
                  "0.05110631, 0.06318402, 0.07459459, 0.09675945, 0.1188675, 0.166054, 0.270341, 0.3789134, 0.5981407, 1.054377, 1.510593, 2.423046", \
                  "0.06800385, 0.08132397, 0.09366105, 0.1175697, 0.1401269, 0.1831994, 0.2800357, 0.3830978, 0.5981455, 1.054373, 1.510608, 2.423061", \
                  "0.08404888, 0.09846773, 0.1117401, 0.1371317, 0.1607453, 0.2052631, 0.2959519, 0.393973, 0.601608, 1.054378, 1.510598, 2.423065", \
                  "0.1135642, 0.1298043, 0.1447655, 0.1731407, 0.1991002, 0.2469521, 0.3384872, 0.4277981, 0.6217716, 1.056965, 1.510599, 2.423066", \
                  "0.155869, 0.1752371, 0.1930015, 0.2263544, 0.2564141, 0.310621, 0.4105111, 0.5024595, 0.6802936, 1.086085, 1.519709, 2.423061", \
                  "0.191123, 0.2134981, 0.2339919, 0.2721702, 0.3062051, 0.3667725, 0.4758019, 0.573633, 0.7551226, 1.136262, 1.55075, 2.427634", \
                  "0.2527051, 0.2796699, 0.3045568, 0.3509387, 0.3920179, 0.4641638, 0.5909669, 0.7014192, 0.8993636, 1.272815, 1.654032, 2.480288") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02327319, 0.02720874, 0.03099203, 0.03862697, 0.04609741, 0.06082592, 0.09112824, 0.1212618, 0.1813429, 0.306056, 0.4305816, 0.6796488", \
                  "0.0332203, 0.03713544, 0.04090799, 0.04857829, 0.05608511, 0.07086258, 0.1012201, 0.1313911, 0.1915381, 0.3164078, 0.4411204, 0.6902499", \
                  "0.04161987, 0.04664792, 0.05094543, 0.0586772, 0.0661858, 0.08098403, 0.1113718, 0.14156, 0.2017364, 0.326671, 0.4514578, 0.7007732", \
                  "0.05291873, 0.05956459, 0.06525305, 0.07519751, 0.08352485, 0.09835044, 0.1287512, 0.1589528, 0.219149, 0.3441283, 0.4689669, 0.718458", \
                  "0.06201789, 0.0700407, 0.07692627, 0.08897264, 0.09904573, 0.1157374, 0.1461489, 0.1763455, 0.2365437, 0.3615361, 0.4864019, 0.735964", \
                  "0.07658749, 0.08693624, 0.09586418, 0.11154, 0.1246618, 0.146349, 0.1811034, 0.2112863, 0.2714462, 0.3964287, 0.5213009, 0.7709243", \
                  "0.0953335, 0.1088533, 0.1205982, 0.1413515, 0.1588082, 0.1877075, 0.2338633, 0.2701174, 0.3311075, 0.4559794, 0.5808219, 0.8304389", \
                  "0.1099454, 0.1260377, 0.1400885, 0.1650534, 0.1861539, 0.2212178, 0.277291, 0.321227, 0.3908034, 0.5156581, 0.6404192, 0.8899755", \
                  "0.1326252, 0.1528553, 0.1706341, 0.2024618, 0.2295691, 0.2749523, 0.3480246, 0.4053455, 0.4957606, 0.6352586, 0.7598262, 1.009178", \
                  "0.1609464, 0.186585, 0.2092464, 0.2501088, 0.2851936, 0.3444529, 0.4409798, 0.5172817, 0.6378246, 0.8222144, 0.9635012, 1.212704", \
                  "0.1824906, 0.2124276, 0.2389776, 0.2870489, 0.3285192, 0.3989535, 0.5146534, 0.6068066, 0.7531096, 0.977062, 1.147974, 1.416731", \
                  "0.2150981, 0.2518634, 0.2846045, 0.3441699, 0.3958384, 0.4841759, 0.6308191, 0.7489009, 0.9382292, 1.23023, 1.453031, 1.798908") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.01404641, 0.01886222, 0.02360473, 0.03341561, 0.04320396, 0.06276817, 0.1034626, 0.1441488, 0.2254939, 0.3947209, 0.5639109, 0.9022451", \
                  "0.01633983, 0.02021244, 0.02436548, 0.03354583, 0.04321193, 0.06277384, 0.1034602, 0.1441468, 0.2254908, 0.3947045, 0.5639238, 0.9022918", \
                  "0.02116895, 0.02433966, 0.02774565, 0.0356893, 0.04434038, 0.06288466, 0.1034695, 0.1441471, 0.2254846, 0.394719, 0.5639315, 0.9022353", \
                  "0.02886859, 0.0328912, 0.0363413, 0.04273922, 0.04988572, 0.06601314, 0.1037594, 0.1441513, 0.225495, 0.3947233, 0.5638919, 0.9022559", \
                  "0.03578188, 0.04059294, 0.04466379, 0.05181206, 0.05801099, 0.07199703, 0.1064187, 0.1446128, 0.2254877, 0.3947259, 0.5639286, 0.902274", \
                  "0.04807513, 0.05435855, 0.0596011, 0.06863232, 0.07617767, 0.08887657, 0.1174649, 0.1511556, 0.2263035, 0.3947309, 0.5639261, 0.9022871", \
                  "0.06600197, 0.07453435, 0.08160199, 0.09361251, 0.1034562, 0.119648, 0.1461312, 0.1733248, 0.238285, 0.3952766, 0.5639096, 0.9022848", \
                  "0.08161066, 0.09213166, 0.1008402, 0.1155837, 0.1275791, 0.1470617, 0.1781863, 0.2033894, 0.25954, 0.4032212, 0.5643934, 0.9022907", \
                  "0.1087792, 0.1227419, 0.1343228, 0.1539352, 0.1698414, 0.1954337, 0.2353979, 0.2667384, 0.3178833, 0.4383297, 0.5820808, 0.9027085", \
                  "0.1482349, 0.1670351, 0.1826954, 0.2093115, 0.2309489, 0.2657334, 0.3194746, 0.3607286, 0.4258568, 0.5318259, 0.6502501, 0.9321181", \
                  "0.1829963, 0.2058541, 0.2249535, 0.257516, 0.2840683, 0.3268698, 0.3929892, 0.443447, 0.5219698, 0.6435952, 0.7461107, 0.9941966", \
                  "0.2450725, 0.2747007, 0.2995384, 0.3420727, 0.3769245, 0.43337, 0.521057, 0.5880174, 0.6913076, 0.8471311, 0.9676144, 1.175054") ;
        }
      }
      timing () {
        related_pin : "B" ;
        timing_sense : negative_unate ;
        timing_type : combinational ;
        cell_rise (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.03514693, 0.04501035, 0.05462595, 0.07421693, 0.09350694, 0.1317031, 0.2105945, 0.2892297, 0.4462683, 0.7727614, 1.099119, 1.751928", \
                  "0.04258574, 0.05215881, 0.06165586, 0.08122196, 0.1005858, 0.1389559, 0.2181088, 0.296901, 0.4541279, 0.7808624, 1.107373, 1.760193", \
                  "0.05052902, 0.06019233, 0.06953318, 0.08893272, 0.1082342, 0.1466036, 0.2258521, 0.3047344, 0.4620804, 0.7889537, 1.115578, 1.768537", \
                  "0.06002717, 0.072758, 0.08357363, 0.1027826, 0.1219175, 0.1601389, 0.2393563, 0.3182917, 0.4757476, 0.8027743, 1.129501, 1.782656", \
                  "0.06744905, 0.08234, 0.09495482, 0.1170101, 0.1359899, 0.1740159, 0.2530864, 0.331998, 0.4894852, 0.8165975, 1.143388, 1.796646", \
                  "0.07897837, 0.09736546, 0.1130108, 0.1403467, 0.1633582, 0.2024331, 0.2811061, 0.3598536, 0.5172537, 0.8443985, 1.171254, 1.824619", \
                  "0.09358439, 0.1163196, 0.1358885, 0.1703475, 0.1994058, 0.2480827, 0.3297907, 0.4081508, 0.5651709, 0.8921031, 1.218933, 1.872346", \
                  "0.1050245, 0.1310625, 0.1536105, 0.1936465, 0.2276257, 0.2846667, 0.3783014, 0.4570934, 0.6136425, 0.9401674, 1.26686, 1.920203", \
                  "0.1230232, 0.1542281, 0.181353, 0.2299021, 0.2715476, 0.3421089, 0.4583331, 0.5522859, 0.711612, 1.0371, 1.363315, 2.016267", \
                  "0.1459738, 0.1838513, 0.2168355, 0.2760665, 0.3272053, 0.4147953, 0.5610715, 0.6798484, 0.8737021, 1.204045, 1.529178, 2.181013", \
                  "0.1638061, 0.2069636, 0.244583, 0.3122119, 0.3707029, 0.4712861, 0.6409081, 0.7798182, 1.007063, 1.372273, 1.696469, 2.34692", \
                  "0.1914815, 0.242974, 0.2879454, 0.3689074, 0.4390286, 0.5598938, 0.7653155, 0.9356338, 1.217112, 1.67026, 2.032245, 2.681273") ;
        }
        rise_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02883831, 0.04154884, 0.05423046, 0.08060491, 0.1069626, 0.1596633, 0.2692923, 0.378911, 0.598142, 1.054371, 1.510599, 2.423052", \
                  "0.02982977, 0.04149177, 0.05421559, 0.08060351, 0.1069639, 0.159665, 0.2692923, 0.3789124, 0.5981439, 1.054365, 1.510605, 2.423041", \
                  "0.0345112, 0.0445234, 0.05557137, 0.08057757, 0.1069618, 0.1596649, 0.2692925, 0.3789126, 0.5981441, 1.054373, 1.510603, 2.423057", \
                  "0.04443706, 0.05299245, 0.06234379, 0.08427279, 0.1082208, 0.1596612, 0.2692914, 0.3789108, 0.5981392, 1.054371, 1.5106, 2.423045", \
                  "0.05131372, 0.06263919, 0.07136043, 0.09099319, 0.1129654, 0.1609902, 0.2692902, 0.3789123, 0.598141, 1.054372, 1.510594, 2.423063", \
                  "0.06351126, 0.07697952, 0.08855478, 0.1086679, 0.1276558, 0.1703598, 0.2706807, 0.3789093, 0.598143, 1.054373, 1.510598, 2.423041", \
                  "0.08077695, 0.0974968, 0.1117638, 0.1369068, 0.1585085, 0.1963813, 0.2851664, 0.3842324, 0.5981448, 1.054377, 1.510595, 2.423065", \
                  "0.09562538, 0.1148949, 0.1314563, 0.160585, 0.185289, 0.2276162, 0.3086076, 0.3999931, 0.6016331, 1.054366, 1.510598, 2.423057", \
                  "0.1217046, 0.1448279, 0.1649097, 0.2006194, 0.2309368, 0.2820462, 0.367953, 0.448439, 0.6296504, 1.055976, 1.510592, 2.423062", \
                  "0.1604473, 0.1885221, 0.212946, 0.2567811, 0.294492, 0.3584451, 0.4642742, 0.5516055, 0.7120767, 1.094201, 1.518703, 2.423058", \
                  "0.1953972, 0.2274063, 0.2552734, 0.305327, 0.3485986, 0.4226892, 0.5459113, 0.6463389, 0.8144715, 1.164352, 1.559566, 2.425088", \
                  "0.2594837, 0.2975962, 0.3309322, 0.3908955, 0.442778, 0.5321788, 0.6832729, 0.8069509, 1.010319, 1.352564, 1.703268, 2.490923") ;
        }
        cell_fall (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.02011245, 0.02397516, 0.02768941, 0.03519512, 0.04256167, 0.05713678, 0.08724747, 0.1172676, 0.1772226, 0.3018212, 0.4263339, 0.6754373", \
                  "0.02907134, 0.03374891, 0.03750497, 0.04506656, 0.05249533, 0.06716404, 0.09738273, 0.1274664, 0.1875096, 0.3122769, 0.4369291, 0.6860142", \
                  "0.03562658, 0.04175616, 0.0467517, 0.05508665, 0.06252021, 0.07722176, 0.1074993, 0.1376209, 0.1977113, 0.3225563, 0.447289, 0.6965684", \
                  "0.04416911, 0.05236825, 0.0590683, 0.07030566, 0.07939693, 0.09449124, 0.1247999, 0.1549539, 0.2150896, 0.3400063, 0.4648055, 0.7142471", \
                  "0.050859, 0.06080378, 0.0689591, 0.08265809, 0.09372827, 0.1115738, 0.1421247, 0.1722843, 0.2324429, 0.3573932, 0.4822286, 0.7317499", \
                  "0.06128951, 0.07414612, 0.08475646, 0.1026715, 0.1171784, 0.1405149, 0.1768973, 0.2071176, 0.2672586, 0.3922287, 0.5170919, 0.7666971", \
                  "0.07427397, 0.09105632, 0.105012, 0.1287613, 0.1481167, 0.1793389, 0.2278645, 0.265298, 0.3267942, 0.4516866, 0.5765361, 0.8261701", \
                  "0.08404611, 0.1040172, 0.1207049, 0.149261, 0.1726667, 0.2105947, 0.2696645, 0.3151209, 0.386252, 0.5112797, 0.6360709, 0.8856648", \
                  "0.09850631, 0.1236368, 0.144765, 0.1811787, 0.2112506, 0.2603684, 0.337465, 0.396891, 0.4895092, 0.6307545, 0.7553588, 1.004766", \
                  "0.1150779, 0.1469929, 0.1739957, 0.2208572, 0.2598497, 0.3240704, 0.4260394, 0.5052618, 0.6289595, 0.8161615, 0.9587293, 1.208157", \
                  "0.1263101, 0.1636305, 0.1953408, 0.2506188, 0.2968321, 0.3733373, 0.4957411, 0.5915372, 0.7418159, 0.9694013, 1.141993, 1.412082", \
                  "0.1404747, 0.1863516, 0.2255719, 0.2943714, 0.3522393, 0.448666, 0.6044304, 0.7275226, 0.9223781, 1.219529, 1.444744, 1.792941") ;
        }
        fall_transition (delay_template_12x12) {
          index_1 ("0.0186, 0.041, 0.0634, 0.1016, 0.1397, 0.216, 0.346, 0.476, 0.7359, 1.1787, 1.6216, 2.5074") ;
          index_2 ("0.001, 0.00258, 0.00416, 0.00745, 0.01074, 0.01732, 0.03101, 0.0447, 0.07208, 0.12906, 0.18604, 0.3") ;
          values ("0.009883082, 0.01456481, 0.01925462, 0.02901975, 0.03878396, 0.05831427, 0.09894948, 0.1395864, 0.2208551, 0.3899935, 0.5591237, 0.8973782", \
                  "0.01395414, 0.01701356, 0.02069934, 0.02936426, 0.03878319, 0.05831473, 0.0989517, 0.1395874, 0.2208476, 0.3899912, 0.5591124, 0.8973842", \
                  "0.01894469, 0.02226246, 0.02506506, 0.03218749, 0.04040321, 0.05850183, 0.09895157, 0.1395816, 0.2208516, 0.3899778, 0.5590981, 0.8973834", \
                  "0.02636689, 0.03062794, 0.0341948, 0.04039519, 0.04683955, 0.06221958, 0.09932612, 0.1395847, 0.2208577, 0.3899686, 0.5591278, 0.8973727", \
                  "0.0329729, 0.03813543, 0.04238201, 0.04969954, 0.05583698, 0.06881126, 0.1023441, 0.1401448, 0.2208599, 0.3899737, 0.5590993, 0.89736", \
                  "0.04463894, 0.05146482, 0.05700511, 0.06633276, 0.07400904, 0.08683395, 0.1141061, 0.1471866, 0.2217853, 0.3899817, 0.5591142, 0.8973589", \
                  "0.06170181, 0.07094764, 0.07844577, 0.09094958, 0.1010364, 0.1174352, 0.1439993, 0.1702389, 0.2343034, 0.3906166, 0.5591274, 0.8973469", \
                  "0.07673746, 0.08804396, 0.09723717, 0.112577, 0.124896, 0.144686, 0.1760154, 0.2011867, 0.2561111, 0.3988675, 0.5596551, 0.8973499", \
                  "0.1033886, 0.1181904, 0.1302703, 0.1504943, 0.1667658, 0.1927708, 0.2330583, 0.264515, 0.3155737, 0.4345914, 0.5777591, 0.897823", \
                  "0.143093, 0.1627135, 0.1788349, 0.2059454, 0.22784, 0.2629272, 0.3169876, 0.3583797, 0.4235979, 0.5291877, 0.6466442, 0.9277158", \
                  "0.1789126, 0.2024882, 0.2219724, 0.2548961, 0.2815631, 0.3244289, 0.3906345, 0.4411486, 0.5197051, 0.6413581, 0.7433414, 0.9902655", \
                  "0.2443975, 0.2742958, 0.2993007, 0.3419235, 0.3766712, 0.4327575, 0.5198024, 0.5864159, 0.6893914, 0.8449824, 0.9653545, 1.172104") ;
        }
      }
    }
  }
}

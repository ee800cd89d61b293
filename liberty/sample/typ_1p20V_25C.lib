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
}

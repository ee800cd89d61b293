# Shift file for the netlist audit tests, with unequal NBTI and PBTI values
corner = "tt_1p20V_125C_bti10y"
lifetime_s = 3.156e8

[[stress]]
kind = "nbti"
shift_mv = 3.17

[[stress]]
kind = "pbti"
shift_mv = 1.42

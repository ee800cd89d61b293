# Probe decks

These decks are the probe runs of the second plan review (section 2 of the design review document) and of the history check of the constraints. Each runs alone with `PDK=ihp-sg13g2 ngspice -b DECK` in a folder that holds a copy of the kit's `.spiceinit`. CI does not run them. The figures they printed are given in the following table.

| Deck                              | Case | Printed                                                        |
|-----------------------------------|------|----------------------------------------------------------------|
| `dfrbp_1_hold_reference.sp`       | R1   | clock-to-Q 222.5 ps with D falling 2 ns after CLK              |
| `dfrbp_1_hold_m57p50.sp`          | R1   | D falls 57.50 ps before CLK: Q rises, clock-to-Q 545.7 ps      |
| `dfrbp_1_hold_m57p75.sp`          | R1   | D falls 57.75 ps before CLK: Q stays at 0                      |
| `dllrq_1_recovery_reference.sp`   | R3   | RESET_B released 2 ns before GATE_N rises: RESET_B-to-Q 122.5 ps |
| `dllrq_1_recovery_0p00.sp`        | R3   | released as GATE_N rises: RESET_B-to-Q 124.8 ps, Q ends at 1   |
| `dllrq_1_recovery_m47p50.sp`      | R3   | released 47.50 ps after GATE_N rises: RESET_B-to-Q 304.0 ps, Q ends at 1 |
| `dllrq_1_recovery_m47p75.sp`      | R3   | released 47.75 ps after GATE_N rises: Q peaks at 0.334 V and ends at 0 |
| `nor2_1_slow_input_25c.sp`        | R2   | A→Y falling, 2.5074 ns input, 1 fF, 25 °C: 215.1 ps            |
| `nor2_1_slow_input_125c.sp`       | R2   | the same at 125 °C: 173.0 ps                                   |

The probe deck of the history check (the constraint datasheet, section 6) is given in the following table. It ran at tt_1p20V_125C.

| Deck                               | Case | Printed                                                        |
|------------------------------------|------|----------------------------------------------------------------|
| `dfrbp_1_floating_node_125c.sp`    | 22   | net7 at 2, 4, 11, 41 and 100 ns after the last change: 1.323, 1.281, 1.234, 1.184 and 1.162 V with a clocked history, 1.301, 1.272, 1.230, 1.184 and 1.162 V with a DC start |

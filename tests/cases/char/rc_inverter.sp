* rc_inverter: ideal inverter behind a 10 kOhm resistor
.subckt rc_inverter Y A VDD VSS
e1 n VSS VDD A 1
r1 n Y 10k
.ends

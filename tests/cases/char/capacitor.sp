* capacitor: 4.7 fF from A to VSS, Y held low by a resistor
.subckt capacitor Y A VDD VSS
c1 A VSS 4.7f
r1 Y VSS 1k
.ends

nor2_1 A rise to Y fall, tr2080 2.5074e-09, 25 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 1.2
Vss vss 0 0
Va a 0 PWL(0 0 1.000000e-09 0 5.179000e-09 1.2)
Vb b 0 0
X1 y a b vdd vss sg13g2_nor2_1
Cl y 0 1f
.control
set num_threads=1
tran 0.1p 8.1790e-09 0 1p
meas tran ta50 when v(a)=0.6 rise=1
meas tran ty50 when v(y)=0.6 fall=1
meas tran ta20 when v(a)=0.24 rise=1
meas tran ta80 when v(a)=0.96 rise=1
meas tran ty80 when v(y)=0.96 fall=1
meas tran ty20 when v(y)=0.24 fall=1
let delay = ty50 - ta50
let intr = ta80 - ta20
let outtr = ty20 - ty80
echo "delay = $&delay"
echo "intr = $&intr"
echo "outtr = $&outtr"
.endc
.end

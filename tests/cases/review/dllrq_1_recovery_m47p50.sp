dllrq_1 recovery probe, RESET_B released -47.500 ps before GATE_N rises
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 1.2
Vss vss 0 0
Vd d 0 1.2
Vgn gn 0 PWL(0 0 3.916667e-09 0 4.083333e-09 1.2)
Vrst rst 0 PWL(0 0 3.964167e-09 0 4.130833e-09 1.2)
X1 q d gn rst vdd vss sg13g2_dllrq_1
Cq q 0 5f
.control
set num_threads=1
tran 0.1p 1.4000e-08 0 1p
meas tran trst when v(rst)=0.6 rise=1
meas tran tgn when v(gn)=0.6 rise=1
meas tran tq50 when v(q)=0.6 rise=1
meas tran tq90 when v(q)=1.08 rise=1
meas tran tdrop when v(q)=1.08 fall=1
meas tran tqfall when v(q)=0.6 fall=1
meas tran qmax max v(q) from=0 to=1.4000e-08
meas tran qend find v(q) at=1.3999e-08
let rtoq = tq50 - trst
let recov = tgn - trst
echo "rtoq = $&rtoq"
echo "recov = $&recov"
.endc
.end

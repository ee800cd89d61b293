dfrbp_1 hold probe, D falls 2000.000 ps after CLK
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 1.2
Vss vss 0 0
Vrst rst 0 PWL(0 0 9.166667e-10 0 1.083333e-09 1.2)
Vclk clk 0 PWL(0 0 2.916667e-09 0 3.083333e-09 1.2)
Vd d 0 PWL(0 1.2 4.916667e-09 1.2 5.083333e-09 0)
X1 q qn clk d rst vdd vss sg13g2_dfrbp_1
Cq q 0 5f
Cqn qn 0 5f
.control
set num_threads=1
tran 0.1p 1.3000e-08 0 1p
meas tran tclk when v(clk)=0.6 rise=1
meas tran td when v(d)=0.6 fall=1
meas tran tq50 when v(q)=0.6 rise=1
meas tran tq90 when v(q)=1.08 rise=1
meas tran qmin min v(q) from=tq90 to=1.3000e-08
meas tran tdrop when v(q)=1.08 fall=1
meas tran qend find v(q) at=1.2999e-08
meas tran qmax max v(q) from=tclk to=1.3000e-08
let ctoq = tq50 - tclk
let hold = td - tclk
echo "ctoq = $&ctoq"
echo "hold = $&hold"
.endc
.end

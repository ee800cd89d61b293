dfrbp_1 floating node net7 after the last input change, tt, 1.2 V, 125 C
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 125
.param vdd=1.2
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

Vdd vdd 0 1.2
Vss vss 0 0

* X1, clocked history: a zero captured at 0.1 ns, CLK falls at 0.52 ns, D
* rises at 0.94 ns, as the hold bench of falling D loads its state
Vclk1 clk1 0 PWL(0 0 1e-10 0 1.5e-10 1.2 5.2e-10 1.2 5.7e-10 0)
Vd1 d1 0 PWL(0 0 9.4e-10 0 9.9e-10 1.2)
Vrst1 rst1 0 1.2
X1 q1 qn1 clk1 d1 rst1 vdd vss sg13g2_dfrbp_1
Cq1 q1 0 1f

* X2, DC start: RESET_B asserted at the operating point and released at
* 0.1 ns, D high, CLK low, as the written bench loads the same state
Vclk2 clk2 0 0
Vd2 d2 0 1.2
Vrst2 rst2 0 PWL(0 0 1e-10 0 1.5e-10 1.2)
X2 q2 qn2 clk2 d2 rst2 vdd vss sg13g2_dfrbp_1
Cq2 q2 0 1f

.control
set num_threads=1
tran 5p 101n
foreach t 2e-9 4e-9 1.1e-8 4.1e-8 1e-7
  meas tran n1 find v(x1.net7) at=$t
  meas tran n2 find v(x2.net7) at=$t
  echo "net7 at $t s: clocked $&n1 V, DC start $&n2 V"
end
.endc
.end

* Transient that ngspice aborts at its own stop time
* ---------------------------------------------------------------------------
* A trial of the derate run of tt_1p20V_125C_bti10y, written again by hand
* from its deck: the RESET_B pulse of sg13g2_sdfbbp_1, 260.167 ps wide, at
* the 346.0 ps transition, side state 1 (SET_B high, CLK high, D, SCD and
* SCE low). ngspice stops the first transient at 2.3772 ns with "timestep
* too small"; the second, stopped at 2.3773 ns, runs through. The test puts
* the header of tt_1p20V_125C and the kit's cell file in place of the two
* marked lines, and drops the echo lines for its case without them.
* ---------------------------------------------------------------------------
@header@
.include '@netlist@'

vvdd vdd 0 {vdd}
.param first=1.000000e-10
.param vector=4.200000e-10
.param p1=5.210000e-10 p2=5.220000e-10 p3=5.230000e-10 p4=5.240000e-10 pv=1
vn_clk n_clk 0 pwl(0 {vdd} 1 {vdd})
vn_d n_d 0 pwl(0 0 1 0)
vn_reset_b n_reset_b 0 pwl(0 {vdd} {p1} {vdd} {p2} {vdd-pv*vdd} {p3} {vdd-pv*vdd} {p4} {vdd})
vn_scd n_scd 0 pwl(0 0 1 0)
vn_sce n_sce 0 pwl(0 0 1 0)
vn_set_b n_set_b 0 pwl(0 0 {first+0*vector} 0 {first+0*vector+5.000000e-11} {vdd})
xsg13g2_sdfbbp_1 n_q n_q_n n_clk n_d n_reset_b n_scd n_sce n_set_b vdd 0 sg13g2_sdfbbp_1
cload n_q 0 1.000000e-15

.control
set num_threads=1

* Pulse shorter than its ramps, as the deck's transient macro places it
let t_c = 5.200000e-10 + 2.883333e-10
let t_e = t_c + 2.60167e-10
let p1 = t_c - 2.883333e-10
let p4 = t_e + 2.883333e-10
let p2 = (p1 + p4)/2 - 5e-14
let p3 = p2 + 1e-13
let pv = (p2 - p1)/(2.883333e-10 + 2.883333e-10)
alterparam p1 = $&p1
alterparam p2 = $&p2
alterparam p3 = $&p3
alterparam p4 = $&p4
alterparam pv = $&pv
reset
echo "c_stop = 2.3772e-09"
tran 5.000000e-12 2.3772e-09
let last = time[length(time)-1]
echo "c_last = $&last"
let y = 1-v(n_q)/1.2
meas tran m_high min y from=1.2e-9 to=2.37e-9
reset
echo "c_stop = 2.3773e-09"
tran 5.000000e-12 2.3773e-09
let last = time[length(time)-1]
echo "c_last = $&last"
.endc
.end

* loop: phase margin of the core's bias loop at full bias, motional arm open
.include ../ip/xtal_osc.spice
.include crystal.spice

.param inject_xin=1 inject_xout=0

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 {ibias}
Rref ibias 0 10meg

* full bias, mid trim, through a logic output's resistance
Vhi hi_src 0 {vddd}
Vlo lo_src 0 0
Ren hi_src en 1k
Rb0 hi_src b0 1k
Rb1 hi_src b1 1k
Rb2 hi_src b2 1k
Rb3 hi_src b3 1k
Rb4 hi_src b4 1k
Rt0 lo_src t0 1k
Rt1 lo_src t1 1k
Rt2 lo_src t2 1k
Rt3 lo_src t3 1k
Rt4 lo_src t4 1k
Rt5 hi_src t5 1k

Xosc vdda vddd 0 xin xout ibias en t0 t1 t2 t3 t4 t5 b0 b1 b2 b3 b4 amphi clkout xtal_osc
Xboard xin xout xtal_board
Xamp amphi_b amphi vddd 0 sg13g2_inv_1
Xclk0 clk_b0 clkout vddd 0 sg13g2_inv_1
Xclk1 clk_b1 clkout vddd 0 sg13g2_inv_1
Xclk2 clk_b2 clkout vddd 0 sg13g2_inv_1
Xclk3 clk_b3 clkout vddd 0 sg13g2_inv_1

* test currents into the base and the collector
Iin 0 xin dc 0 ac {inject_xin}
Iout 0 xout dc 0 ac {inject_xout}

.control
save v(xin) v(xout)
ac dec 40 1k 20g
let z11 = v(xin)
let z21 = v(xout)
alterparam inject_xin=0
alterparam inject_xout=1
reset
ac dec 40 1k 20g
let z12 = v(xin)
let z22 = v(xout)
let z11 = ac1.z11
let z21 = ac1.z21

* Return ratio of the transconductance: the reciprocal part of the admittance
* matrix is the passive network, and gm = y21 - y12 closes the loop through it.
let det = z11 * z22 - z12 * z21
let y11 = z22 / det
let y12 = -z12 / det
let y21 = -z21 / det
let y22 = z11 / det
let gm = y21 - y12
let zp12 = -y12 / (y11 * y22 - y12 * y12)
let ret = gm * zp12
let gain = mag(ret)
let phase = 180 * cph(ret) / pi
meas ac dc_gain find gain at=1k
meas ac crossover when gain=1 fall=last
meas ac phase_x find phase at=crossover
let margin = 180 + phase_x
echo "phase_margin_deg = $&margin"
let crossover_mhz = crossover / 1e6
echo "crossover_mhz = $&crossover_mhz"
.endc
.end

* wakeup: settling of every self-biased node after enable, motional arm open
.include ../ip/xtal_osc.spice
.include crystal.spice

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 {ibias}
Rref ibias 0 10meg

* enable from rest at 1 us, full bias as the search sets it, mid trim
Ven en_src 0 PWL(0 0 1u 0 1.002u {vddd})
Ren en_src en 1k
Vhi hi_src 0 {vddd}
Vlo lo_src 0 0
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

* the motional arm is open, so gear can serve and rides through the enable edge;
* the disabled operating point needs more Newton iterations with the npn off;
* with slow transistors against fast passives at -40 C the default trtol stopped
* gear on the gain npn 6.4 us after enable, and trtol=1 rides through
.options method=gear itl1=500 trtol=1
.control
save v(xin) v(xout) v(amphi) v(xosc.xsq.in) v(xosc.xdet.hold) v(xosc.xdet.ref)
tran 5n 151u 0 20n

* last time each node left a 2 mV band about its final value
let base = abs(v(xin) - v(xin)[length(v(xin)) - 1])
let squarer = abs(v(xosc.xsq.in) - v(xosc.xsq.in)[length(v(xosc.xsq.in)) - 1])
let hold = abs(v(xosc.xdet.hold) - v(xosc.xdet.hold)[length(v(xosc.xdet.hold)) - 1])
let reference = abs(v(xosc.xdet.ref) - v(xosc.xdet.ref)[length(v(xosc.xdet.ref)) - 1])
meas tran t_base when base=2m fall=last
meas tran t_squarer when squarer=2m fall=last
meas tran t_hold when hold=2m fall=last
meas tran t_reference when reference=2m fall=last
let worst = t_base
if t_squarer gt worst
  let worst = t_squarer
end
if t_hold gt worst
  let worst = t_hold
end
if t_reference gt worst
  let worst = t_reference
end
let settle = (worst - 1u) * 1e6
echo "settle_us = $&settle"
meas tran amphi_max_v max v(amphi) from=1u to=151u
.endc
.end

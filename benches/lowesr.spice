* lowesr: collector and bank plates with a 20 ohm crystal driven hard
.include ../ip/xtal_osc.spice
.include crystal.spice

* bias code from the row, trim code 0 so that every plate is an off plate
* arm_ma is the arm current at which a 20 ohm crystal settles at codes 16 and 31
* with no swing limiter in the core (large-signal Zc1 at trim code 0, tt), so the
* limiter must take up the whole excess.
.param code=16
.param arm_ma={code < 24 ? 1.26 : 1.35}

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 {ibias}
Rref ibias 0 10meg

* enabled throughout, inputs through a logic output's resistance
Ven en_src 0 {vddd}
Ren en_src en 1k
Vb0 b0_src 0 {vddd * (floor(code) - 2 * floor(code / 2))}
Vb1 b1_src 0 {vddd * (floor(code / 2) - 2 * floor(code / 4))}
Vb2 b2_src 0 {vddd * (floor(code / 4) - 2 * floor(code / 8))}
Vb3 b3_src 0 {vddd * (floor(code / 8) - 2 * floor(code / 16))}
Vb4 b4_src 0 {vddd * (floor(code / 16) - 2 * floor(code / 32))}
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k
Vlo lo_src 0 0
Rt0 lo_src t0 1k
Rt1 lo_src t1 1k
Rt2 lo_src t2 1k
Rt3 lo_src t3 1k
Rt4 lo_src t4 1k
Rt5 lo_src t5 1k

Xosc vdda vddd 0 xin xout ibias en t0 t1 t2 t3 t4 t5 b0 b1 b2 b3 b4 amphi clkout xtal_osc
Xboard xin xout xtal_board
Xamp amphi_b amphi vddd 0 sg13g2_inv_1
Xclk0 clk_b0 clkout vddd 0 sg13g2_inv_1
Xclk1 clk_b1 clkout vddd 0 sg13g2_inv_1
Xclk2 clk_b2 clkout vddd 0 sg13g2_inv_1
Xclk3 clk_b3 clkout vddd 0 sg13g2_inv_1

* 20 ohm crystal, its arm preloaded by a sine over the first 10 cycles
* The sine raises the arm current by its amplitude over 2 Lm each second, so the
* arm ends the kick at arm_ma.
Xarm xin arm_sense xtal_motional rm=20
Vsense arm_sense arm_kick 0
Bkick arm_kick xout V = {2 * 8.801416m * arm_ma * 1m / 0.41667u} * sin(150796447.372 * time) * (time < 0.41667u ? 1 : 0)

* 0.8 ns steps: at 0.9 and 1 ns trap stopped on the core npn at the fast corner,
* where the collector falls into saturation at each crest of the base
.options method=trap

* With every cell extracted, the operating point at tt and code 31 failed through
* gmin and source stepping. More Newton steps and 1 Tohm from every node to ground,
* as in the command benches' decks, solve it.
.options itl1=500 rshunt=1e12
.control
save v(xout) v(xin) i(vsense)
+ v(xosc.xcore.xbank1_plate0) v(xosc.xcore.xbank1_plate1) v(xosc.xcore.xbank1_plate2)
+ v(xosc.xcore.xbank1_plate3) v(xosc.xcore.xbank1_plate4) v(xosc.xcore.xbank1_plate5)
+ v(xosc.xcore.xbank2_plate0) v(xosc.xcore.xbank2_plate1) v(xosc.xcore.xbank2_plate2)
+ v(xosc.xcore.xbank2_plate3) v(xosc.xcore.xbank2_plate4) v(xosc.xcore.xbank2_plate5)
tran 0.8n 5u 0 0.8n
meas tran collector_max_v max v(xout) from=0 to=5u
meas tran arm_peak_a max i(vsense) from=0.42u to=5u
meas tran base_pp_v pp v(xin) from=0.42u to=5u

* highest of the twelve plates
let plate_max_v = 0
foreach bank 1 2
  foreach bit 0 1 2 3 4 5
    let peak = vecmax(v(xosc.xcore.xbank{$bank}_plate{$bit}))
    if peak > plate_max_v
      let plate_max_v = peak
    end
  end
end
echo "plate_max_v = $&plate_max_v"
let arm_peak_ma = 1000 * arm_peak_a
echo "arm_peak_ma = $&arm_peak_ma"
.endc
.end

* clamp: collector peak through enable, full-bias drive, disable and re-enable
.include ../ip/xtal_osc.spice
.include crystal.spice

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 {ibias}
Rref ibias 0 10meg

* enable from rest at 1 us, disable at 15 us with the crystal ringing, enable again at 20 us
Ven en_src 0 PWL(0 0 1u 0 1.002u {vddd} 15u {vddd} 15.002u 0 20u 0 20.002u {vddd})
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
Rt5 lo_src t5 1k

Xosc vdda vddd 0 xin xout ibias en t0 t1 t2 t3 t4 t5 b0 b1 b2 b3 b4 amphi clkout xtal_osc
Xboard xin xout xtal_board
Xamp amphi_b amphi vddd 0 sg13g2_inv_1
Xclk0 clk_b0 clkout vddd 0 sg13g2_inv_1
Xclk1 clk_b1 clkout vddd 0 sg13g2_inv_1
Xclk2 clk_b2 clkout vddd 0 sg13g2_inv_1
Xclk3 clk_b3 clkout vddd 0 sg13g2_inv_1

* crystal, preloaded past its steady full-bias drive by a sine in its arm from 3 to 8.3 us
.param kick_v=3
Xarm xin arm_sense xtal_motional rm=60
Vsense arm_sense arm_kick 0
Bkick arm_kick xout V = {kick_v} * sin(150796447.372 * time) * ((time > 3u) && (time < 8.3u) ? 1 : 0)

* 0.5 ns steps: at 1 ns trap stopped on the npn at the fast corner, and the
* collector peak read 30 mV low
.options method=trap
.control
save v(xout) v(xin) i(vsense) v(xosc.xcore.xbank1_plate0) v(xosc.xcore.xbank1_plate1) v(xosc.xcore.xbank1_plate2) v(xosc.xcore.xbank1_plate3) v(xosc.xcore.xbank1_plate4) v(xosc.xcore.xbank1_plate5) v(xosc.xcore.xbank2_plate0) v(xosc.xcore.xbank2_plate1) v(xosc.xcore.xbank2_plate2) v(xosc.xcore.xbank2_plate3) v(xosc.xcore.xbank2_plate4) v(xosc.xcore.xbank2_plate5)
tran 0.5n 29u 0 0.5n
meas tran collector_max_v max v(xout) from=0 to=29u
meas tran arm_peak_a max i(vsense) from=9u to=15u
meas tran base_drive_v pp v(xin) from=14u to=15u
* The arm must not grow before the disable, so it carries at least the steady
* code-31 current that the circuit holds with this crystal.
meas tran arm_early max i(vsense) from=11u to=12u
meas tran arm_late max i(vsense) from=14u to=15u
let drive_ratio = arm_late / arm_early
echo "drive_ratio = $&drive_ratio"
* highest off-bit switch drain of both banks, which the enable step and the drive lift
let plate_max = 0
foreach bank 1 2
  foreach bit 0 1 2 3 4 5
    let peak = vecmax(v(xosc.xcore.xbank{$bank}_plate{$bit}))
    if peak > plate_max
      let plate_max = peak
    end
  end
end
echo "plate_max_v = $&plate_max"
.endc
.end

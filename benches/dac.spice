* dac: IOUT over codes 0 to 31 with EN high, monotonicity and full scale
.include ../ip/xtal_dac.spice

* Each code is held 1 us, because the extracted mirror gate is still settling
* 200 ns after a code step (0.12 LSB short at code 28, tt).
.param slot=1u

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 {ibias}
Rref ibias 0 10meg

* enabled, code counting up one step a slot, through a logic output's resistance
Ven en_src 0 {vddd}
Ren en_src en 1k
Vb0 b0_src 0 PULSE(0 {vddd} {slot} 2n 2n {slot - 2n} {2 * slot})
Vb1 b1_src 0 PULSE(0 {vddd} {2 * slot} 2n 2n {2 * slot - 2n} {4 * slot})
Vb2 b2_src 0 PULSE(0 {vddd} {4 * slot} 2n 2n {4 * slot - 2n} {8 * slot})
Vb3 b3_src 0 PULSE(0 {vddd} {8 * slot} 2n 2n {8 * slot - 2n} {16 * slot})
Vb4 b4_src 0 PULSE(0 {vddd} {16 * slot} 2n 2n {16 * slot - 2n} {32 * slot})
Rb0 b0_src b0 1k
Rb1 b1_src b1 1k
Rb2 b2_src b2 1k
Rb3 b3_src b3 1k
Rb4 b4_src b4 1k

Xdac ibias en b0 b1 b2 b3 b4 iout iclamp idet ena enab vdda vddd 0 xtal_dac

* IOUT held at the collector's DC level (0.87 V at tt, full bias)
Viout iout 0 0.87

* clamp stack: the core's diode NMOS over 1.1 V for its npn diode and resistor
Xclamp iclamp iclamp stack 0 sg13_hv_nmos w=2u l=0.45u
Vstack stack 0 1.1

* detector input, a diode of the same size
Xdet idet idet 0 0 sg13_hv_nmos w=20u l=4u ng=20

* enable outputs, about 0.2 pF of gate each
Xena 0 ena 0 0 sg13_hv_nmos w=20u l=4u ng=20
Xenab 0 enab 0 0 sg13_hv_nmos w=20u l=4u ng=20

* the switch tails swing rail to rail in well under a nanosecond, so keep the step at 5 ns
.options method=gear
.control
save i(viout)
tran 1n 32u 0 5n

* IOUT at the end of each code's slot, the slot parameter again
let slot = 1u
let sample = 0.9 * slot
meas tran iout_code0 find i(viout) at=$&sample
let previous = iout_code0
let smallest = 1
let code = 1
while code < 32
  let sample = (code + 0.9) * slot
  meas tran iout_now find i(viout) at=$&sample
  let step = iout_now - previous
  if step < smallest
    let smallest = step
  end
  let previous = iout_now
  let code = code + 1
end

* smallest step over the mean step
let mean_step = (previous - iout_code0) / 31
let step_min = smallest / mean_step
let full_scale = previous * 1e6
let zero_scale = iout_code0 * 1e9
echo "step_min_lsb = $&step_min"
echo "iout_code31_ua = $&full_scale"
echo "iout_code0_na = $&zero_scale"
.endc
.end

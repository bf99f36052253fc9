* zc_core: small-signal negative resistance of the drawn core at full bias, trim codes 0 and 63
.include ../ip/xtal_dac.spice
.include crystal.spice

.param trim_on=0

* supplies and reference
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Iref ibias 0 {ibias}
Rref ibias 0 10meg

* full bias, enabled, trim from trim_on, all through a logic output's resistance
Ven en_src 0 {vddd}
Ren en_src en 1k
Vb b_src 0 {vddd}
Rb0 b_src b0 1k
Rb1 b_src b1 1k
Rb2 b_src b2 1k
Rb3 b_src b3 1k
Rb4 b_src b4 1k
Vt t_src 0 {vddd*trim_on}
Rt0 t_src t0 1k
Rt1 t_src t1 1k
Rt2 t_src t2 1k
Rt3 t_src t3 1k
Rt4 t_src t4 1k
Rt5 t_src t5 1k

Xdac ibias en b0 b1 b2 b3 b4 iout iclamp idet ena enab vdda vddd 0 xtal_dac
Xcore xin xout iout iclamp ena enab t0 t1 t2 t3 t4 t5 en vddd 0 xtal_core
Xboard xin xout xtal_board

* detector input in place of the detector, a diode of the same size
Xdet idet idet 0 0 sg13_hv_nmos w=20u l=4u ng=20

* test current into XIN, out of XOUT, in place of the open motional arm
Iac xout xin dc 0 ac 1

.control
save v(xin) v(xout) v(iout)
op
let vds = 1000 * (v(iout) - v(xout))
set vds0 = $&vds
ac lin 1 24e6 24e6
let rneg = -real(v(xin) - v(xout))
set rneg0 = $&rneg
alterparam trim_on=1
reset
op
let vds = 1000 * (v(iout) - v(xout))
set vds63 = $&vds
ac lin 1 24e6 24e6
let rneg = -real(v(xin) - v(xout))
echo "rneg_code0_ohm = $rneg0"
echo "rneg_code63_ohm = $&rneg"
echo "clamp_vds_code0_mv = $vds0"
echo "clamp_vds_code63_mv = $vds63"
.endc
.end

* duty: CLKOUT duty cycle from a base sine of base_mv into four inv_1
.include ../ip/xtal_squarer.spice

.param base_mv=70
.param cnode=8p
.param fosc=24e6

Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}
Ven en_src 0 {vddd}
Ren en_src en 1k

* base node: its capacitance, driven by the arm current
Cnode xin 0 {cnode}
Isig 0 xin SIN(0 {2*3.14159265*fosc*cnode*base_mv*1e-3} {fosc})

* requested amplitude in mV, read back against the applied one
Vasked asked 0 {base_mv}

* base level: one npn Vbe at about 100 uA, as the core's base at full bias
Rcore vdda vb 25k
Xcore vb vb 0 0 npn13G2 Nx=1
Rbase vb xin 20k

Xsq xin en clkout vddd 0 xtal_squarer
Xl0 y0 clkout vddd 0 sg13g2_inv_1
Xl1 y1 clkout vddd 0 sg13g2_inv_1
Xl2 y2 clkout vddd 0 sg13g2_inv_1
Xl3 y3 clkout vddd 0 sg13g2_inv_1

.control
save v(clkout) v(xin) v(vddd) v(asked)
tran 0.1n 4u 0 0.1n
let half = 0.5 * v(vddd)
let hi = v(clkout) gt half
meas tran duty avg hi from=2u to=3.75u
meas tran amp pp v(xin) from=2u to=3.75u
let duty_pct = 100 * duty
let amp_mv = 500 * amp
let applied_ratio = amp_mv / v(asked)[0]
echo "duty_pct = $&duty_pct"
echo "applied_mv = $&amp_mv"
echo "applied_ratio = $&applied_ratio"
.endc
.end

* bank: highest off plate of one trim bank through enable, rest point set by leakage
.include ../ip/xtal_bank.spice

* supplies
Vdda vdda 0 {vdd}
Vddd vddd 0 {vddd}

* node held low while disabled, then lifted to the collector's DC like XOUT
Vnode node_src 0 PWL(0 0 3u 0 4u {0.28*vdd})
Rnode node_src node 2k

* enable at 1 us, every bit off
Ven en_src 0 PWL(0 0 1u 0 1.002u {vddd})
Ren en_src en 1k
Vlo lo_src 0 0
Rt0 lo_src t0 1k
Rt1 lo_src t1 1k
Rt2 lo_src t2 1k
Rt3 lo_src t3 1k
Rt4 lo_src t4 1k
Rt5 lo_src t5 1k

Xbank node t0 t1 t2 t3 t4 t5 en vddd 0 xtal_bank

* about four leakage time constants at 105 C after the hold releases
.options method=gear
.control
save v(node) v(xbank.plate0) v(xbank.plate1) v(xbank.plate2) v(xbank.plate3) v(xbank.plate4) v(xbank.plate5)
tran 10n 60u 0 50n
let plate_max = 0
foreach bit 0 1 2 3 4 5
  let peak = vecmax(v(xbank.plate{$bit}))
  if peak > plate_max
    let plate_max = peak
  end
end
echo "plate_max_v = $&plate_max"
meas tran plate0_end_v find v(xbank.plate0) at=60u
meas tran plate5_end_v find v(xbank.plate5) at=60u
.endc
.end

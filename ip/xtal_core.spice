* Pierce core
.subckt xtal_core XIN XOUT IOUT ICLAMP ENA ENAB T0 T1 T2 T3 T4 T5 EN VDDD VSS

* gain device
XQ1 XOUT XIN VSS VSS npn13G2 Nx=1 $ smallest device keeps Cbc, and so C3, low

* bias feedback
XRF XOUT XIN VSS rhigh w=0.5u l=180u $ 580 kohm keeps Ib*Rf under 0.15 V at the slow corner

* swing limiter
* Two diode-connected npn across the crystal, one each way. They conduct only where
* XIN and XOUT part by about 0.8 V, so a low-ESR crystal at a high trial code is held
* near 0.45 V of base amplitude while the searched 70 to 150 mV leaves them dark.
* Self-heating is off because the kit's thermal node stopped the cold enable run
* with these devices at zero current. They never carry enough mean current to heat.
XQL1 XOUT XOUT XIN VSS npn13G2 Nx=1 selft=0 $ smallest device, about 2.4 fF across the crystal
XQL2 XIN XIN XOUT VSS npn13G2 Nx=1 selft=0 $ the same, so the two half-cycles clip alike

* series clamp
XMC IOUT ICLAMP XOUT VSS sg13_hv_nmos w=60u l=0.45u ng=12 $ triode at full bias, Vds 10 mV tt, 21 mV fast

* clamp gate stack
XMS ICLAMP ICLAMP MID VSS sg13_hv_nmos w=2u l=0.45u $ tracks the clamp's threshold and body effect
XQS MID MID STK VSS npn13G2 Nx=1 $ tracks the core's Vbe
XRS STK VSS VSS rhigh w=0.5u l=30u $ lifts the gate so the clamp stays in triode
XCG ICLAMP VSS cap_cmim w=20u l=20u $ 0.6 pF holds the gate against the collector swing

* pull-downs when disabled
XPG ICLAMP ENAB VSS VSS sg13_hv_nmos w=1u l=0.45u
XPB XIN ENAB VSS VSS sg13_hv_nmos w=2u l=0.45u
XPC XOUT ENAB VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 $ sinks the ringing crystal, 0.4 mA peak

* enable sequence
* For about 2 us after ENA rises, XOUT is held low and XIN is precharged from the
* stack's npn diode. A crystal still ringing from a recent disable would otherwise
* ratchet the collector up to the clamp level plus twice the ring while the base
* charges through Rf.
XRD ENA DLY VSS rhigh w=0.5u l=45u b=9 $ 1.3 Mohm
XCD DLY VSS cap_cmim w=36u l=36u $ 2 pF, so the hold ends near 1.8 us
XMDR DLY ENAB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XIP1 PRE DLY ENA ENA sg13_hv_pmos w=1u l=0.45u
XIN1 PRE DLY VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XPH XOUT PRE VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2
XPP MID PRE XIN VSS sg13_hv_nmos w=2u l=0.45u

* trim banks, C1 on XIN and C2 on XOUT
XBANK1 XIN T0 T1 T2 T3 T4 T5 EN VDDD VSS xtal_bank
XBANK2 XOUT T0 T1 T2 T3 T4 T5 EN VDDD VSS xtal_bank
.ends xtal_core

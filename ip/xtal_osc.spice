* Oscillator top
.subckt xtal_osc VDDA VDDD VSS XIN XOUT IBIAS EN T0 T1 T2 T3 T4 T5 B0 B1 B2 B3 B4 AMPHI CLKOUT

* Bias and enable
XDAC IBIAS EN B0 B1 B2 B3 B4 IOUT ICLAMP IDET ENA ENAB VDDA VDDD VSS xtal_dac

* Core
XCORE XIN XOUT IOUT ICLAMP ENA ENAB T0 T1 T2 T3 T4 T5 EN VDDD VSS xtal_core

* Amplitude detector
XDET XIN IDET ENA AMPHI VDDA VDDD VSS xtal_detector

* Squarer
XSQ XIN EN CLKOUT VDDD VSS xtal_squarer

* Estimated wire load outside the drawn core
XWDET IDET VSS cparasitic c=10f
.ends xtal_osc

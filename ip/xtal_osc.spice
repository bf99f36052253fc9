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

* Routes between the blocks
* Estimated from a floorplan with the 462 um by 314 um core in the middle, the
* detector and squarer above its XIN half and the DAC above its XOUT half, at
* 0.08 fF/um for a 0.6 um Metal3 route with its neighbours. XIN and XOUT enter
* the core from the top of its centre column.
XWXDET XIN VSS cparasitic c=6f $ 80 um to the detector
XWXSQ XIN VSS cparasitic c=6f $ 80 um to the squarer
XWXX XIN XOUT cparasitic c=0.5f $ XIN and XOUT routes cross once, a grounded line between
XWIOUT IOUT VSS cparasitic c=5f $ 60 um from the DAC to the east trunk
XWICL ICLAMP VSS cparasitic c=15f $ 190 um down the centre column
XWENA ENA VSS cparasitic c=25f $ 250 um to the west trunk, 60 um on to the detector
XWENAB ENAB VSS cparasitic c=15f $ 190 um to the east trunk
XWDET IDET VSS cparasitic c=20f $ 250 um from the DAC to the detector
.ends xtal_osc

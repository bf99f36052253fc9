* xtal_dac bias DAC

* Level shifter to VDDA
.subckt xtal_dac_shifter IN OUT OUT_N VDDA VDDD VSS
* minimum thin-oxide inverter for the complement
Xinvp in_n IN VDDD VDDD sg13_lv_pmos w=1u l=0.13u
Xinvn in_n IN VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* wide pull-downs, 1.08 V of gate drive at the slow corner
Xpulln OUT_N IN VSS VSS sg13_hv_nmos w=2u l=0.45u
Xpullp OUT in_n VSS VSS sg13_hv_nmos w=2u l=0.45u
* weak latch, long L so the pull-downs win
Xlatchn OUT_N OUT VDDA VDDA sg13_hv_pmos w=0.5u l=2u
Xlatchp OUT OUT_N VDDA VDDA sg13_hv_pmos w=0.5u l=2u
.ends

* Switch select, low when bit and enable are both high
.subckt xtal_dac_nand A B Y VDDA VSS
* drives up to 16 switch gates
XpA Y A VDDA VDDA sg13_hv_pmos w=1u l=0.45u
XpB Y B VDDA VDDA sg13_hv_pmos w=1u l=0.45u
* series pair at twice the width
XnA Y A stack VSS sg13_hv_nmos w=2u l=0.45u
XnB stack B VSS VSS sg13_hv_nmos w=2u l=0.45u
.ends

.subckt xtal_dac IBIAS EN B0 B1 B2 B3 B4 IOUT ICLAMP IDET ENA ENAB VDDA VDDD VSS

* Reference
* The cascode gates sit one rhigh drop below the mirror gate, so the mirror
* drains stay 0.3 to 0.4 V below VDDA instead of a full VGS. This keeps IOUT
* saturated up to 2 V and ICLAMP up to 2.5 V at the slow corner.
* 25 fingers of 0.4 uA, the unit of every mirror ratio
Xref ref_drain gate VDDA VDDA sg13_hv_pmos w=25u l=2u ng=25
* replica of the unit switch, 3 fingers for 25/8 of its current
Xrefswitch ref_tail VSS ref_drain VDDA sg13_hv_pmos w=3u l=0.45u ng=3
* 6 fingers, near the unit cascode current density
Xrefcascode gate IBIAS ref_tail VDDA sg13_hv_pmos w=6u l=0.5u ng=6
* 35 squares, 0.53 V at tt and 0.42 to 0.60 V over the corners
Xrdrop gate IBIAS VSS rhigh w=1u l=35u

* Level shifters
Xshiften EN enable enable_latch_n VDDA VDDD VSS xtal_dac_shifter
Xshift0 B0 bit0 bit0_n VDDA VDDD VSS xtal_dac_shifter
Xshift1 B1 bit1 bit1_n VDDA VDDD VSS xtal_dac_shifter
Xshift2 B2 bit2 bit2_n VDDA VDDD VSS xtal_dac_shifter
Xshift3 B3 bit3 bit3_n VDDA VDDD VSS xtal_dac_shifter
Xshift4 B4 bit4 bit4_n VDDA VDDD VSS xtal_dac_shifter

* Internal enable
* minimum inverters, each loaded by about 20 fF
Xenbp enable_n enable VDDA VDDA sg13_hv_pmos w=1u l=0.45u
Xenbn enable_n enable VSS VSS sg13_hv_nmos w=0.5u l=0.45u
Xenp enable_buf enable_n VDDA VDDA sg13_hv_pmos w=1u l=0.45u
Xenn enable_buf enable_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* Enable outputs
* 0.2 pF each, edges near 2 ns keep the VDDA kick small
Xenap ENA enable_n VDDA VDDA sg13_hv_pmos w=2u l=0.45u
Xenan ENA enable_n VSS VSS sg13_hv_nmos w=1u l=0.45u
Xenabp ENAB enable_buf VDDA VDDA sg13_hv_pmos w=2u l=0.45u
Xenabn ENAB enable_buf VSS VSS sg13_hv_nmos w=1u l=0.45u

* Switch selects
Xsel0 bit0 enable_buf select0 VDDA VSS xtal_dac_nand
Xsel1 bit1 enable_buf select1 VDDA VSS xtal_dac_nand
Xsel2 bit2 enable_buf select2 VDDA VSS xtal_dac_nand
Xsel3 bit3 enable_buf select3 VDDA VSS xtal_dac_nand
Xsel4 bit4 enable_buf select4 VDDA VSS xtal_dac_nand

* Binary groups
* Each group is 1, 2, 4, 8 or 16 units of the same fingers: an 8-finger mirror
* (0.32 x IBIAS), a minimum switch, a 2-finger cascode and a pull-down. The pull-down
* holds the cascode source at VSS while the switch is open, because left floating it
* discharges into IOUT through the cascode in weak inversion for about 200 ns.
* bit 0, 1 unit
Xsource0 drain0 gate VDDA VDDA sg13_hv_pmos w=8u l=2u ng=8
Xswitch0 tail0 select0 drain0 VDDA sg13_hv_pmos w=1u l=0.45u ng=1
Xcascode0 IOUT IBIAS tail0 VDDA sg13_hv_pmos w=2u l=0.5u ng=2
Xpulldown0 tail0 select0 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1

* bit 1, 2 units
Xsource1 drain1 gate VDDA VDDA sg13_hv_pmos w=16u l=2u ng=16
Xswitch1 tail1 select1 drain1 VDDA sg13_hv_pmos w=2u l=0.45u ng=2
Xcascode1 IOUT IBIAS tail1 VDDA sg13_hv_pmos w=4u l=0.5u ng=4
Xpulldown1 tail1 select1 VSS VSS sg13_hv_nmos w=1u l=0.45u ng=2

* bit 2, 4 units
Xsource2 drain2 gate VDDA VDDA sg13_hv_pmos w=32u l=2u ng=32
Xswitch2 tail2 select2 drain2 VDDA sg13_hv_pmos w=4u l=0.45u ng=4
Xcascode2 IOUT IBIAS tail2 VDDA sg13_hv_pmos w=8u l=0.5u ng=8
Xpulldown2 tail2 select2 VSS VSS sg13_hv_nmos w=2u l=0.45u ng=4

* bit 3, 8 units
Xsource3 drain3 gate VDDA VDDA sg13_hv_pmos w=64u l=2u ng=64
Xswitch3 tail3 select3 drain3 VDDA sg13_hv_pmos w=8u l=0.45u ng=8
Xcascode3 IOUT IBIAS tail3 VDDA sg13_hv_pmos w=16u l=0.5u ng=16
Xpulldown3 tail3 select3 VSS VSS sg13_hv_nmos w=4u l=0.45u ng=8

* bit 4, 16 units
Xsource4 drain4 gate VDDA VDDA sg13_hv_pmos w=128u l=2u ng=128
Xswitch4 tail4 select4 drain4 VDDA sg13_hv_pmos w=16u l=0.45u ng=16
Xcascode4 IOUT IBIAS tail4 VDDA sg13_hv_pmos w=32u l=0.5u ng=32
Xpulldown4 tail4 select4 VSS VSS sg13_hv_nmos w=8u l=0.45u ng=16

* Clamp source
* 12 fingers for 0.48 x IBIAS
Xclamp clamp_drain gate VDDA VDDA sg13_hv_pmos w=12u l=2u ng=12
* same switch as a unit
Xclampswitch clamp_tail enable_n clamp_drain VDDA sg13_hv_pmos w=1u l=0.45u
* same pull-down as a unit
Xclamppulldown clamp_tail enable_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u
* 3 fingers, near the unit cascode current density
Xclampcascode ICLAMP IBIAS clamp_tail VDDA sg13_hv_pmos w=3u l=0.5u ng=3

* Detector source
* a copy of the reference for 1.0 x IBIAS
Xdet det_drain gate VDDA VDDA sg13_hv_pmos w=25u l=2u ng=25
* switch and cascode as in the reference
Xdetswitch det_tail enable_n det_drain VDDA sg13_hv_pmos w=3u l=0.45u ng=3
Xdetcascode IDET IBIAS det_tail VDDA sg13_hv_pmos w=6u l=0.5u ng=6
* same pull-down as a unit
Xdetpulldown det_tail enable_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u

.ends

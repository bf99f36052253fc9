* xtal_detector amplitude detector
.subckt xtal_detector XIN IDET ENA AMPHI VDDA VDDD VSS

* mirror IDET into 0.5 uA units
XMN0 IDET IDET VSS VSS sg13_hv_nmos w=20u l=4u ng=20 $ 20 unit fingers, pin at 0.73 to 0.85 V
XMN1 pbias IDET VSS VSS sg13_hv_nmos w=4u l=16u $ unit ratio at 16 times the area, sets the stack current
XMP0 pbias pbias VDDA VDDA sg13_hv_pmos w=2u l=4u $ PMOS unit, long L for matching

* bias the bases and set the offset
XMP1 vbr pbias VDDA VDDA sg13_hv_pmos w=4u l=4u ng=2 $ two units, 1 uA stack current
* The whole offset is R2/R1 times the Vbe of XQM. A PTAT part made in rhigh followed
* the res corner, and one made from a device ratio rose too fast with temperature.
XR2 vbr vbd VSS rhigh w=2u l=86.2u $ 2 um width for matching, drawn as two 43.1 um segments
XR1 vbd n1 VSS rhigh w=1u l=90u b=9 $ 1.5 Mohm, 0.44 uA from one Vbe
XQM vbr vbd n1 VSS npn13G2 Nx=1 $ Vbe multiplier, same device as the followers
XQ1 n1 n1 VSS VSS npn13G2 Nx=1 $ one Vbe lifts the emitters clear of the sinks

* hold the follower collectors about 0.3 V above the bases
XMP2 vc pbias VDDA VDDA sg13_hv_pmos w=6u l=4u ng=3 $ three units, 0.6 uA left for the shunt
XQS1 vc vc vs1 VSS npn13G2 Nx=1 $ Vbe tracks the base stack
XQS2 vs1 vs1 vs2 VSS npn13G2 Nx=1 $ Vbe tracks the base stack
XRS vs2 VSS VSS rhigh w=0.5u l=20u b=9 $ 660 kohm, 0.3 V keeps vcb reverse and vce below 1.2 V
XCS vc VSS cap_cmim w=18u l=18u $ 0.49 pF takes the detector collector pulses

* detect the crests
XCC XIN base cap_cmim w=16u l=16u $ 0.38 pF, large against the 70 fF at the base
XRB base vbd VSS rhigh w=0.5u l=140u b=9 $ 4.5 Mohm, input loss above 2 Mohm at bcs
* sixteen followers a side, because the kit draws 10% area mismatch for each npn
* whatever its size, and only separate devices average it
XQD1 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD2 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD3 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD4 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD5 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD6 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD7 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD8 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD9 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD10 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD11 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD12 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD13 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD14 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD15 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XQD16 vc base hold VSS npn13G2 Nx=1 $ smallest npn, least base capacitance
XCH hold VSS cap_cmim w=50u l=50u $ 3.75 pF, 5 mV ripple, 0.25 us decay
* Both sinks are four separate units, so that the layout can interleave them.
XMSD1 hold IDET VSS VSS sg13_hv_nmos w=2u l=32u $ quarter of 0.5 uA
XMSD2 hold IDET VSS VSS sg13_hv_nmos w=2u l=32u $ quarter of 0.5 uA
XMSD3 hold IDET VSS VSS sg13_hv_nmos w=2u l=32u $ quarter of 0.5 uA
XMSD4 hold IDET VSS VSS sg13_hv_nmos w=2u l=32u $ quarter of 0.5 uA

* lower the hold node while AMPHI is low
XMSW hold amphib hyst VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum switch
XMSH hyst IDET VSS VSS sg13_hv_nmos w=0.5u l=100u $ 9 nA, about 0.5 mV at the hold node

* make the reference
XCCR rbase VSS cap_cmim w=16u l=16u $ matches XCC
XRBR rbase vbr VSS rhigh w=0.5u l=140u b=9 $ matches XRB
XQR1 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD1
XQR2 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD2
XQR3 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD3
XQR4 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD4
XQR5 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD5
XQR6 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD6
XQR7 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD7
XQR8 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD8
XQR9 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD9
XQR10 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD10
XQR11 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD11
XQR12 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD12
XQR13 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD13
XQR14 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD14
XQR15 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD15
XQR16 vc rbase ref VSS npn13G2 Nx=1 $ matches XQD16
XCHR ref VSS cap_cmim w=50u l=50u $ matches XCH
XMSR1 ref IDET VSS VSS sg13_hv_nmos w=2u l=32u $ matches XMSD1
XMSR2 ref IDET VSS VSS sg13_hv_nmos w=2u l=32u $ matches XMSD2
XMSR3 ref IDET VSS VSS sg13_hv_nmos w=2u l=32u $ matches XMSD3
XMSR4 ref IDET VSS VSS sg13_hv_nmos w=2u l=32u $ matches XMSD4

* tie hold to the reference until the equalizer releases
XMEQ hold notready ref VSS sg13_hv_nmos w=0.5u l=4u $ long L limits the follower current at the enable step

* filter the carrier ripple
XRF hold holdf VSS rhigh w=0.5u l=17u b=9 $ 0.54 Mohm
XCF holdf VSS cap_cmim w=18u l=18u $ 0.49 pF, pole near 0.2 MHz with the gate of XM2

* compare, first stage
XMT tail pbias VDDA VDDA sg13_hv_pmos w=8u l=4u ng=4 $ four units, for delay on a slow ramp
XM1 mirror ref tail tail sg13_hv_pmos w=32u l=8u ng=4 $ 256 um2 against Vth mismatch
XM2 o1 holdf tail tail sg13_hv_pmos w=32u l=8u ng=4 $ matches XM1
XM3 mirror mirror VSS VSS sg13_hv_nmos w=16u l=64u $ 1024 um2, its mismatch reaches the input at half weight
XM4 o1 mirror VSS VSS sg13_hv_nmos w=16u l=64u $ matches XM3
* Load o1 to the mirror node so that the first stage's gain stays near 100 and o1
* rests close to the second stage's threshold. This cuts the delay on a slow ramp.
XRL o1 mirror VSS rhigh w=0.5u l=168u b=9 $ 5 Mohm

* compare, second stage
XM5 x o1 VSS VSS sg13_hv_nmos w=1u l=8u $ XM4 density at half its current
XMP5 x pbias VDDA VDDA sg13_hv_pmos w=2u l=4u $ unit load

* time the blanking after ENA rises
XMPT timer pbias VDDA VDDA sg13_hv_pmos w=0.5u l=9u $ about 60 nA, 12 us to 1.5 V at tt
XCT timer VSS cap_cmim w=18u l=18u $ 0.49 pF
XMRT timer enab VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum reset switch

* invert ENA
XMNE enab ENA VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum
XMPE enab ENA VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ twice W for the weaker PMOS

* release the equalizer at a low threshold
XMNR1 notready timer VSS VSS sg13_hv_nmos w=2u l=1u $ strong NMOS sets the low threshold
XMPR1 notready timer VDDA VDDA sg13_hv_pmos w=0.5u l=8u $ weak, limits the current on the slow ramp

* release the output at a high threshold
XMNR2 late timer VSS VSS sg13_hv_nmos w=0.5u l=8u $ weak, limits the current on the slow ramp
XMPR2 late timer VDDA VDDA sg13_hv_pmos w=4u l=1u $ strong PMOS sets the high threshold
XMNR3 ready late VSS VSS sg13_hv_nmos w=0.5u l=0.5u $ minimum
XMPR3 ready late VDDA VDDA sg13_hv_pmos w=1u l=0.5u $ twice W for the weaker PMOS

* gate the comparator with ready
XMPA amphib x VDDA VDDA sg13_hv_pmos w=1u l=1u $ 1 um L limits the current while x slews
XMPB amphib ready VDDA VDDA sg13_hv_pmos w=1u l=1u $ as XMPA
XMNA amphib x nand VSS sg13_hv_nmos w=1u l=1u $ as XMPA
XMNB nand ready VSS VSS sg13_hv_nmos w=1u l=1u $ as XMPA

* shift the output to VDDD
XMPO AMPHI amphib VDDD VDDD sg13_hv_pmos w=2u l=0.45u $ wide for 1.08 V of gate drive at ss
XMNO AMPHI amphib VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum L, thick oxide takes the VDDA gate

.ends xtal_detector

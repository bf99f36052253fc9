* xtal_bank trim capacitor bank
.subckt xtal_bank NODE T0 T1 T2 T3 T4 T5 EN VDDD VSS

* fixed load
* This one value sets C(0), about 5.1 pF at code 0 (tt) for the whole node. The drawn
* bank's off plates and wiring add about 1 pF, so it is 39.2 um rather than the 46.8 um
* that the schematic alone needs. Each micron on a side moves C(0) by about 0.12 pF.
XFIXED NODE VSS cap_cmim w=39.2u l=39.2u

* off-plate bias
* The off switches leak up to 3 nA/um at 105 C. No resistor that keeps the node loss
* above 1 Mohm can supply that, and rhigh would also load the plates with its own
* capacitance. Each plate therefore gets a PMOS current mirrored from a replica of the
* switch leakage, and settles where its switch leakage meets that current (about 0.6 V).
* replica of eight switch fingers
XREPLICA BIAS VSS VSS VSS sg13_lv_nmos w=8.48u l=0.13u ng=8
* six units against eight replica fingers, a gain of 8/6 that sets the plates near 0.6 V
XMIRROR BIAS BIAS VDDD VDDD sg13_lv_pmos w=0.9u l=2u ng=6

* enable hold
* Every switch is kept on while EN is low and for about 5 us after it rises, so the
* plates of the off bits sit at VSS while the core lifts NODE to its DC level. Left
* floating, an off plate follows the whole step (1.48 V on its switch drain at tt).
XENN ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XENP ENB EN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
XCHARGE HOLD ENB VDDD VDDD sg13_lv_pmos w=0.15u l=40u $ weak pull-up, the hold ends 4.6 to 6.5 us after EN
XCLEAR HOLD ENB VSS VSS sg13_lv_nmos w=1u l=0.13u $ clears at once when EN falls
XHOLDCAP HOLD VSS cap_cmim w=28u l=28u $ 1.2 pF
XRDN READYB HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XRDP READYB HOLD VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter
XRBN READY READYB VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum inverter
XRBP READY READYB VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u $ minimum inverter

* bit 0
* unit capacitor, 95 fF of step once the off residue is taken off
XUNIT0_0 NODE PLATE0 cap_cmim w=7.955u l=7.955u
* narrower than a unit switch because its fixed parasitics set the LSB residue
XSWITCH0 PLATE0 GATE0 VSS VSS sg13_lv_nmos w=1.7u l=0.13u ng=2
* longer L scales the pull-up to the narrower switch
XPULL0 PLATE0 BIAS VDDD VDDD sg13_lv_pmos w=0.15u l=2.5u ng=1
* minimum driver, the code is static
XN0A TBAR0 T0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP0A TBAR0 T0 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
* switch on while READY is low; the series NMOS pair is twice the inverter's width
XN0B GATE0 TBAR0 STACK0 VSS sg13_lv_nmos w=0.6u l=0.13u
XN0C STACK0 READY VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP0B GATE0 TBAR0 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XP0C GATE0 READY VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u

* bit 1
XUNIT1_0 NODE PLATE1 cap_cmim w=7.955u l=7.955u
XUNIT1_1 NODE PLATE1 cap_cmim w=7.955u l=7.955u
* 1.0 um fingers rather than 1.06 um hold this bit's residue with the others
XSWITCH1 PLATE1 GATE1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=4
* one minimum finger per unit, long L for low output conductance
XPULL1 PLATE1 BIAS VDDD VDDD sg13_lv_pmos w=0.3u l=2u ng=2
XN1A TBAR1 T1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP1A TBAR1 T1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XN1B GATE1 TBAR1 STACK1 VSS sg13_lv_nmos w=0.6u l=0.13u
XN1C STACK1 READY VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP1B GATE1 TBAR1 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XP1C GATE1 READY VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u

* bit 2
XUNIT2_0 NODE PLATE2 cap_cmim w=7.955u l=7.955u
XUNIT2_1 NODE PLATE2 cap_cmim w=7.955u l=7.955u
XUNIT2_2 NODE PLATE2 cap_cmim w=7.955u l=7.955u
XUNIT2_3 NODE PLATE2 cap_cmim w=7.955u l=7.955u
* 1.06 um fingers, two per unit, sized to an off residue of 1.44 % at fast
XSWITCH2 PLATE2 GATE2 VSS VSS sg13_lv_nmos w=8.48u l=0.13u ng=8
XPULL2 PLATE2 BIAS VDDD VDDD sg13_lv_pmos w=0.6u l=2u ng=4
XN2A TBAR2 T2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP2A TBAR2 T2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XN2B GATE2 TBAR2 STACK2 VSS sg13_lv_nmos w=0.6u l=0.13u
XN2C STACK2 READY VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP2B GATE2 TBAR2 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XP2C GATE2 READY VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u

* bit 3
XUNIT3_0 NODE PLATE3 cap_cmim w=7.955u l=7.955u
XUNIT3_1 NODE PLATE3 cap_cmim w=7.955u l=7.955u
XUNIT3_2 NODE PLATE3 cap_cmim w=7.955u l=7.955u
XUNIT3_3 NODE PLATE3 cap_cmim w=7.955u l=7.955u
XUNIT3_4 NODE PLATE3 cap_cmim w=7.955u l=7.955u
XUNIT3_5 NODE PLATE3 cap_cmim w=7.955u l=7.955u
XUNIT3_6 NODE PLATE3 cap_cmim w=7.955u l=7.955u
XUNIT3_7 NODE PLATE3 cap_cmim w=7.955u l=7.955u
XSWITCH3 PLATE3 GATE3 VSS VSS sg13_lv_nmos w=16.96u l=0.13u ng=16
XPULL3 PLATE3 BIAS VDDD VDDD sg13_lv_pmos w=1.2u l=2u ng=8
XN3A TBAR3 T3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP3A TBAR3 T3 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XN3B GATE3 TBAR3 STACK3 VSS sg13_lv_nmos w=0.6u l=0.13u
XN3C STACK3 READY VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP3B GATE3 TBAR3 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XP3C GATE3 READY VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u

* bit 4
XUNIT4_0 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_1 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_2 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_3 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_4 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_5 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_6 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_7 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_8 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_9 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_10 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_11 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_12 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_13 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_14 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XUNIT4_15 NODE PLATE4 cap_cmim w=7.955u l=7.955u
XSWITCH4 PLATE4 GATE4 VSS VSS sg13_lv_nmos w=33.92u l=0.13u ng=32
XPULL4 PLATE4 BIAS VDDD VDDD sg13_lv_pmos w=2.4u l=2u ng=16
XN4A TBAR4 T4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP4A TBAR4 T4 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XN4B GATE4 TBAR4 STACK4 VSS sg13_lv_nmos w=0.6u l=0.13u
XN4C STACK4 READY VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP4B GATE4 TBAR4 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XP4C GATE4 READY VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u

* bit 5
XUNIT5_0 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_1 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_2 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_3 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_4 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_5 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_6 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_7 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_8 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_9 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_10 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_11 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_12 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_13 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_14 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_15 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_16 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_17 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_18 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_19 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_20 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_21 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_22 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_23 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_24 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_25 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_26 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_27 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_28 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_29 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_30 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XUNIT5_31 NODE PLATE5 cap_cmim w=7.955u l=7.955u
XSWITCH5 PLATE5 GATE5 VSS VSS sg13_lv_nmos w=67.84u l=0.13u ng=64
XPULL5 PLATE5 BIAS VDDD VDDD sg13_lv_pmos w=4.8u l=2u ng=32
XN5A TBAR5 T5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XP5A TBAR5 T5 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XN5B GATE5 TBAR5 STACK5 VSS sg13_lv_nmos w=0.6u l=0.13u
XN5C STACK5 READY VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XP5B GATE5 TBAR5 VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u
XP5C GATE5 READY VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u

.ends xtal_bank

* Clock squarer
.subckt xtal_squarer XIN EN CLKOUT VDDD VSS

* input coupling
XCC XIN IN cap_cmim w=7.3u l=7.3u $ 80 fF keeps the load on XIN small

* enable
XEN1P ENB EN VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u
XEN1N ENB EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XHDR VAMP ENB VDDD VDDD sg13_lv_pmos w=4u l=0.13u $ cuts the class-A current when disabled

* trip-point replica
* The input is biased from a replica rather than by feedback around the input
* inverter, whose clipping would shift the input's DC and so the duty cycle.
XR1P VREP VREP VAMP VDDD sg13_lv_pmos w=1.2u l=0.5u
XR1N VREP VREP VSS VSS sg13_lv_nmos w=0.5u l=0.5u
XRB VREP IN VSS rhigh w=0.5u l=620u $ 2 Mohm against 80 fF passes 24 MHz

* input inverter
XA1P OUT1 IN VAMP VDDD sg13_lv_pmos w=1.2u l=0.5u $ long L sets about 4 uA at the trip point
XA1N OUT1 IN VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* gain stage, same ratio so its trip point matches
XA2P OUT2 OUT1 VAMP VDDD sg13_lv_pmos w=1.2u l=0.5u
XA2N OUT2 OUT1 VSS VSS sg13_lv_nmos w=0.5u l=0.5u

* output buffer, gated by EN
XB1P OUT3 OUT2 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XB1N OUT3 OUT2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XG1P OUTN OUT3 VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XG2P OUTN EN VDDD VDDD sg13_lv_pmos w=1u l=0.13u
XG1N OUTN OUT3 MIDN VSS sg13_lv_nmos w=1u l=0.13u
XG2N MIDN EN VSS VSS sg13_lv_nmos w=1u l=0.13u
XO1P CLKOUT OUTN VDDD VDDD sg13_lv_pmos w=4u l=0.13u $ four inv_1 loads and wiring
XO1N CLKOUT OUTN VSS VSS sg13_lv_nmos w=2u l=0.13u
.ends xtal_squarer

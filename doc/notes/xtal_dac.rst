xtal_dac bias DAC
=================

Design
------

The DAC mirrors the PTAT reference current at IBIAS into three PMOS outputs.
IOUT carries the 5-bit bias code, ICLAMP feeds the collector clamp stack and
IDET feeds the amplitude detector. The reference is an sg13_hv PMOS diode of 25
fingers with a cascode and a replica switch. The cascode gate is taken one
rhigh drop below the mirror gate, so the mirror drains sit 0.3 to 0.4 V below
VDDA rather than a full VGS. The cascode gate net is the IBIAS pin itself.

IOUT is made of 31 units in binary groups of 1, 2, 4, 8 and 16. A unit is an
8-finger mirror device, a series switch, a cascode and an NMOS that pulls the
cascode source to VSS while the switch is open, and each group is drawn as four
devices with that many times the unit's fingers. The
ICLAMP (12 fingers) and IDET (25 fingers) sources are built the same way and
are switched by the enable alone.

EN and B0 to B4 are shifted to VDDA by cross-coupled sg13_hv latches, each
driven from a thin-oxide inverter on VDDD. A NAND gate per bit combines the
shifted bit with the shifted enable, so EN low opens every switch within a few
nanoseconds whatever B holds. With EN low only the reference draws current
from VDDA.

Ports
-----

======== ========= ===================================================
Port     Direction Description
======== ========= ===================================================
IBIAS    in        Reference current sunk by the bias generator
EN       in        Enable, VDDD logic level
B0..B4   in        Bias code, VDDD logic level, B4 is the MSB
IOUT     out       Code x 0.32 x IBIAS, sourced, 0.7 to 1.6 V
ICLAMP   out       0.48 x IBIAS, sourced, 1.4 to 2.3 V
IDET     out       1.0 x IBIAS, sourced, 0.5 to 1.2 V
ENA      out       EN at VDDA level, drives up to 0.2 pF
ENAB     out       Complement of ENA, drives up to 0.2 pF
VDDA     supply    3.0 to 3.6 V
VDDD     supply    1.08 to 1.32 V, used by the input inverters only
VSS      supply    Ground
======== ========= ===================================================

The IBIAS pin sits at 1.46 V (slow), 1.90 V (tt) and 2.40 V (fast), so the
bias generator must keep its sink saturated with 1.46 V across it.

Results
-------

The figures below come from transient runs with IOUT held at 1.0 V and 1.5 V,
ICLAMP at 1.8 V, IDET at 0.8 V and each enable output loaded by 0.2 pF of
sg13_hv_nmos gate. The testbench sinks ibias with 10 Mohm in parallel, and the
current through that resistor raises every output by about 2 %.

=============================== ========= ========= =========
Figure                          slow      tt        fast
=============================== ========= ========= =========
IOUT at code 31                 78.52 uA  101.11 uA 127.51 uA
Error against 31 x 0.32 x ibias +1.9 %    +1.9 %    +2.0 %
Smallest and largest step       1.019 LSB 1.019 LSB 1.020 LSB
IOUT change from 1.0 to 1.5 V   0.004 %   0.004 %   0.015 %
ICLAMP                          3.80 uA   4.89 uA   6.16 uA
IDET                            7.92 uA   10.19 uA  12.85 uA
IOUT 200 ns after EN falls      22 pA     30 pA     39 pA
Within 1 % after EN rises       9 ns      10 ns     10 ns
VDDA current, code 31           98.1 uA   126.4 uA  159.4 uA
VDDA current, code 8            39.9 uA   51.4 uA   64.8 uA
VDDA current, EN low            7.91 uA   10.19 uA  12.84 uA
VDDD current                    0.1 pA    0.3 nA    49 nA
ENA and ENAB edges, 10 to 90 %  1.9 ns    1.8 ns    1.7 ns
IOUT capacitance at 24 MHz      47 fF     43 fF     42 fF
=============================== ========= ========= =========

The IOUT capacitance is taken at code 31 and falls by about 5 fF at code 0. It
contains a 20 fF estimate for the IOUT bus wire. At 24 MHz IOUT also shows a
shunt conductance of 1.7 to 2.8 uS at code 31, because the cascode source node
bypasses the mirror output resistance at that frequency.

At EN rising, IOUT overshoots to about 1.46 times its final value for a few
nanoseconds, because the mirror drains were held at VDDA while the switches
were open. In the first 200 ns at code 31 (tt), IOUT delivers about 0.35 pC
more than the settled current would. At EN falling, IOUT briefly sinks up to
19 uA while the cascode sources are discharged.

Simulation
----------

Run transient analyses with method=gear and reltol=1e-4 and keep the maximum
step at 5 ns or less. The level shifters are latches, so take supply and
leakage figures from a transient rather than from the operating point.

Design problems
---------------

IOUT leaked 8 nA at tt and 14 nA at fast 200 ns after EN fell. The cascode
source was left floating by the open switch and discharged into IOUT through
the cascode in weak inversion. An NMOS now pulls that node to VSS while the
switch is open, which brings the leakage below 0.1 nA.

The first version of that pull-down had no effect because VSS was not a port
of the unit cell, so ngspice treated it as a floating local node. VSS was added
to the port list of the unit cell.

With the pull-down in place, the code sweep stopped with 'timestep too small'
at a cascode source node when a maximum step of 20 ns was used. The node swings
from VSS to near VDDA in well under a nanosecond when a bit turns on. A maximum
step of 5 ns (or method=trap) runs cleanly at all three corners.

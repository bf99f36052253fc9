Squarer design notes
====================

Duty cycle off-centre with a feedback bias
------------------------------------------

The first cut biased the input inverter with rhigh from its own output to its input.
The duty cycle then read 47.4 to 48.6 % at 70 and 150 mV, and fell with amplitude.
The cause is the input stage's asymmetric clipping: the resistor forces the input's
DC to the output's average, not to the trip point, so the sine crosses the trip point
off its centre by an amount that grows with the amplitude. The input is now biased
from a diode-connected replica of the input inverter through the same rhigh, and the
duty bench reads 49.1 to 49.9 % at the three corners.

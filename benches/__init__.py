"""Command benches of lizard-xtal: ngspice runs, Zc1 tables and the drivers that print figures."""

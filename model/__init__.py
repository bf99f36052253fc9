"""Behavioural model and bench drivers of the lizard-xtal Pierce oscillator."""

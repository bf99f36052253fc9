"""Equations of the lizard-xtal Pierce oscillator, after the course chapter on oscillators."""

"""Measurements, trim and records of the Oroval-Pipe ADC."""

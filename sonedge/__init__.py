"""Waveform measurements for the sonedge UWB transmitter benches."""

__version__ = "0.1.0"

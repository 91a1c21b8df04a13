"""Waveform measurements of the firn-hold benches."""

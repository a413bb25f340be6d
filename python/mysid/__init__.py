"""Trim procedure and waveform measurements for the mysid-tank VCO."""

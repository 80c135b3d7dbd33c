"""Measurements of the pulsoft frequency delta-sigma modulator."""

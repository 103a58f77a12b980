"""Measurements for the Embergap bandgap reference benches."""

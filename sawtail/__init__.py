"""Stimulus and measurements of the sawtail benches."""

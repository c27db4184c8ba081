"""Measurements of the Braze benches: box-method TC, supply rejection and offset readback."""

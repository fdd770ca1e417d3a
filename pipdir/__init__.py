"""Measurement code of the PIPDIR benches."""

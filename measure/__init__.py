"""Measurements of the SAFRO benches."""

"""Measurement code for the Colpim channel benches."""

"""Measurements for the Kisqua quadrature clock generator."""

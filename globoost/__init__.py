"""Measurements for the globoost charge pump benches."""

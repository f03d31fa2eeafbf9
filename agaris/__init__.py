"""Agaris clock PLL: measurement, bench and model code."""

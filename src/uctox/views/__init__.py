"""Verilog models and datasheets."""

"""Measurements behind the Rigtune testbenches."""

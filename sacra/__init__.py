"""Measurements for SACRA testbench results."""

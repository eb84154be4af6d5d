"""Sizing of the blocks from ngspice runs."""

"""Reductions from ngspice bench output to Rapello figures."""

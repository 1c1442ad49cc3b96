"""Trim solver and error and noise model of the elastic-ohm transconductor."""

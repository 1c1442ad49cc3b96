"""Trim solver, bench helpers and measurements of the elastic-ohm transconductor."""

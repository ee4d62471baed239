"""Measurements on ngspice records: THD, settling, loop margins, noise and bandwidth."""

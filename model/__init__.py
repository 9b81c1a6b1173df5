"""Tamsel's phase-domain model: the loop's equations, its noise, the lock time, block figures."""

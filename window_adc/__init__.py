"""Stochastic flash window ADC tooling."""

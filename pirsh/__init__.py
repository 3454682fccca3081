"""Measurement and production-trim code for the pirsh sample-and-hold driver."""

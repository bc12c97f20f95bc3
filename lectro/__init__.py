"""LECTRO measurement and command benches."""

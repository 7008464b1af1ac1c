"""Jialf: measurement code for the benches of the Jialf switched-capacitor filter, and its model."""

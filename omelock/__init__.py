"""Omelock measurement and model code."""

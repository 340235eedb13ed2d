"""Benches and measurements of the Lugvane lane."""

"""Benches, measurements and model of the pheasant-lanes clock IP."""

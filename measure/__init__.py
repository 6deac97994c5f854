"""Measurements for the aubade-chirp benches."""

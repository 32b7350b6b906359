"""Measurement, trim and model code of the nahpulsechain channel."""

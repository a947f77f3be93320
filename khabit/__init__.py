"""Measurements and model code of the KHABIT converter channel."""

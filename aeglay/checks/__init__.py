"""Checks on generated layouts."""

"""Behavioural model of the jalon-clamp ESD clamp, and its TLP extractor."""

"""Hescap measurement and post-processing."""

"""Ovaleye link model and measurements."""

"""Measurements and plots of the MALSEN supply-sense monitor."""

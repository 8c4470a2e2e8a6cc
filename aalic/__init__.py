"""AALIC measurement library."""

"""RIMOS: ring oscillators sized from their closed-loop poles."""

__version__ = "0.1.0"

"""Standard-cell library audit on klayout.db."""

__version__ = "0.1.0"

"""Sizing and prediction tool of the WALTS temperature sensor."""

__version__ = "0.1.0"


class WaltsError(Exception):
    """An error that stops a command: bad input, a missing tool or a failed simulation."""

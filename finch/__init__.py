"""FINCH: sizing of SKY130 low-threshold and native devices from a block specification."""

__version__ = "0.1.0"


class FinchError(Exception):
    """A refusal or failure that the command line reports in one line."""

# anofit

__version__ = "0.1.0"


class AnofitError(Exception):
    """An input or a tool run that stops a command with a one-line message."""

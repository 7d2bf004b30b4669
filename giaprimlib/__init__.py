"""giaprimlib, analog layout primitives on laygo2"""

__version__ = "0.1.0"


class DesignError(ValueError):
    """A size, kit or description that the library refuses."""

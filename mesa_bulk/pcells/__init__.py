"""The MesaBulk PCell library."""

from .geometry import ParameterError
from .library import LIBRARY_NAME, PCELLS, library, make_pcell, validate

__all__ = ["LIBRARY_NAME", "PCELLS", "ParameterError", "library", "make_pcell", "validate"]

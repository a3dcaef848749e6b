"""mesa-bulk: SG13G2 cells whose transistor bulk is a real terminal."""

__version__ = "0.1.0"

"""Standby leakage of IHP SG13G2 standard cells by the transistor-stack method."""

__version__ = "0.1.0"

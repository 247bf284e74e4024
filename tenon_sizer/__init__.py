"""Sizing, netlists and layout of Gm-C filters and regulators on SKY130's 5 V devices."""

__version__ = "0.1.0"

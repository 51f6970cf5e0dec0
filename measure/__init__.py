"""Measurements on PARCEL's ngspice results."""


class MeasureError(Exception):
    """A result file is missing or garbled, or a figure cannot be found in it."""

"""Errors raised by the measurement code."""


class MeasurementError(Exception):
    """An input is missing or unusable, so no figure can be given."""


class RawFileError(MeasurementError):
    """A raw file is missing, empty, truncated or garbled, or lacks a vector."""


class ToneError(MeasurementError):
    """A waveform does not cover the window asked for."""


class CompressionError(MeasurementError):
    """A power sweep does not give a 1 dB compression point."""


class TouchstoneError(MeasurementError):
    """A Touchstone file is missing or garbled, or a band is not covered."""

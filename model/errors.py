"""Errors raised by the model and its bench."""


class ModelError(Exception):
    """The model cannot give a figure."""


class ParameterError(ModelError):
    """A parameter is missing, not a number or not finite."""


class SimulationError(ModelError):
    """A deck failed, or a value it should print or write is missing."""

"""Shared plumbing of the bench post scripts."""

import os
import sys
from pathlib import Path

from .errors import MeasurementError


def signoff_dir():
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise MeasurementError("SIGNOFF_DIR is not set, so the bench's folder is unknown")
    path = Path(value)
    if not path.is_dir():
        raise MeasurementError(f"SIGNOFF_DIR {path} is not a folder")
    return path


def run(name, measure):
    """Print the figures that measure() returns, or exit 1 with the reason."""
    try:
        figures = measure(signoff_dir())
    except (MeasurementError, OSError) as error:
        sys.exit(f"{name}: {error}")
    for figure, value in figures.items():
        print(f"{figure} = {value:.4f}")

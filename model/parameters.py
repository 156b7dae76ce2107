"""The model's parameter set, checked on every read."""

import json
import math
from collections.abc import Mapping
from pathlib import Path

from .errors import ParameterError


class Parameters(Mapping):
    """Named floats. Reading a missing or non-finite one raises ParameterError."""

    def __init__(self, values=None, source="parameters"):
        self.source = source
        self._values = {}
        for name, value in dict(values or {}).items():
            self[name] = value

    def __setitem__(self, name, value):
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParameterError(f"{self.source}: {name} is {value!r}, not a number")
        if not math.isfinite(value):
            raise ParameterError(f"{self.source}: {name} is {value}, not finite")
        self._values[name] = float(value)

    def __getitem__(self, name):
        try:
            return self._values[name]
        except KeyError:
            raise ParameterError(f"{self.source}: parameter {name} is missing") from None

    def __iter__(self):
        return iter(self._values)

    def __len__(self):
        return len(self._values)

    def require(self, *names):
        missing = [name for name in names if name not in self._values]
        if missing:
            raise ParameterError(f"{self.source}: parameters missing: {', '.join(missing)}")

    def updated(self, **changes):
        values = dict(self._values)
        values.update(changes)
        return Parameters(values, self.source)

    def save(self, path, **context):
        record = {"context": context, "parameters": self._values}
        Path(path).write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path}: saved parameters not found")
        try:
            record = json.loads(path.read_text())
            values = record["parameters"]
            context = record.get("context", {})
        except (ValueError, KeyError, TypeError) as error:
            raise ParameterError(f"{path}: not a saved parameter file ({error})") from error
        if not isinstance(values, dict):
            raise ParameterError(f"{path}: parameters are not a table")
        return cls(values, str(path)), context

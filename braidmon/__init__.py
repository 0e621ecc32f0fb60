"""Measurement code for the braidmon process-monitor benches."""

import math

import numpy as np

__version__ = "0.1.0"


class ExtractionError(ValueError):
    """A record or a figure that cannot be extracted."""


class Report:
    """Figures and problems collected by one bench post-processor."""

    def __init__(self):
        self.figures = []
        self.problems = []
        self.notes = []

    def add(self, name, value):
        if isinstance(value, (bool, np.bool_)):
            raise ExtractionError(f"{name} is not a number")
        if isinstance(value, (int, np.integer)):
            self.figures.append((name, int(value)))
            return
        value = float(value)
        if not math.isfinite(value):
            raise ExtractionError(f"{name} is {value}")
        self.figures.append((name, value))

    def fail(self, reason):
        self.problems.append(reason)

    def note(self, reason):
        self.notes.append(reason)

    @property
    def failed(self):
        return bool(self.problems)

    def lines(self):
        for name, value in self.figures:
            text = str(value) if isinstance(value, int) else f"{value:.9g}"
            yield f"{name} = {text}"

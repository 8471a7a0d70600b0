"""Measurements on ngspice output for the Laupel benches."""


class MeasError(RuntimeError):
    pass

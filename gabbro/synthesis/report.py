"""Picking and printing the study's runs, where a diverged loop counts as the worst."""

import math


def sndr_of(run):
    """The run's SNDR in dB, or minus infinity for a diverged loop."""
    if run.get("diverged"):
        return -math.inf
    value = run.get("sndr_db")
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"run has no SNDR: {run!r}")
    return float(value)


def worst(runs):
    """The run with the least SNDR, a diverged one first."""
    runs = list(runs)
    if not runs:
        raise ValueError("no runs to pick from")
    return min(runs, key=sndr_of)


def label(run):
    """The SNDR to one decimal, or 'diverged'."""
    value = sndr_of(run)
    return "diverged" if value == -math.inf else f"{value:.1f}"


def greatest(values):
    """(name, value) of the largest finite value in a mapping, such as a figure over corners."""
    if not values:
        raise ValueError("no values to pick from")
    for name, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")
    name = max(values, key=lambda key: values[key])
    return name, float(values[name])

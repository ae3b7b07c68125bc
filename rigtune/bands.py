import numpy as np

from .spicedata import MeasurementError


def in_band(frequency, values, low, high):
    """Values inside [low, high], with the band edges interpolated in log frequency."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    log_f = np.log10(frequency)
    edges = [np.interp(np.log10(edge), log_f, values) for edge in (low, high)]
    inside = values[(frequency >= low) & (frequency <= high)]
    return np.concatenate([edges, inside])


def at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasurementError(f"{point:g} Hz is outside the sweep")
    return float(np.interp(np.log10(point), np.log10(frequency), values))

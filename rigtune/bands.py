import numpy as np

from .spicedata import MeasurementError


def band_points(frequency, values, low, high):
    """Frequencies and values inside [low, high], with the band edges interpolated in log frequency."""
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise MeasurementError(f"sweep {frequency[0]:g} to {frequency[-1]:g} Hz does not cover {low:g} to {high:g} Hz")
    log_f = np.log10(frequency)
    edges = [np.interp(np.log10(edge), log_f, values) for edge in (low, high)]
    inside = (frequency >= low) & (frequency <= high)
    return np.concatenate([[low, high], frequency[inside]]), np.concatenate([edges, values[inside]])


def in_band(frequency, values, low, high):
    return band_points(frequency, values, low, high)[1]


def band_min(frequency, values, low, high):
    """Lowest value inside [low, high] and the frequency where it falls."""
    points, inside = band_points(frequency, values, low, high)
    index = int(np.argmin(inside))
    return float(inside[index]), float(points[index])


def at(frequency, values, point):
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasurementError(f"{point:g} Hz is outside the sweep")
    return float(np.interp(np.log10(point), np.log10(frequency), values))

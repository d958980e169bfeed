"""Pulse response from a sampled transfer function, and the eye that a one-tap DFE leaves."""

import numpy as np


def trapezoid_spectrum(frequency, width, edge, amplitude):
    """Spectrum of a pulse of the given width (50 % to 50 %) with linear edges, starting at t = 0."""
    shape = width * np.sinc(frequency * width) * np.sinc(frequency * edge)
    return amplitude * shape * np.exp(-1j * np.pi * frequency * (width + edge))


def pulse_response(frequency, response, width, edge, amplitude, resolution=None):
    """Time and waveform of one pulse through a transfer function sampled on a uniform grid.

    The grid must run df, 2 df, ... up to its top. DC is taken from the lowest point, since every
    path here is AC-coupled far below df. With a resolution the spectrum is padded with
    zeros above its top until the time step is at most that, which interpolates the waveform
    exactly as far as the response is band-limited to the grid.
    """
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or len(frequency) < 16 or frequency.shape != response.shape:
        raise ValueError("frequency and response must be equal 1-D grids of at least 16 points")
    step = frequency[0]
    if step <= 0 or not np.allclose(np.diff(frequency), step, rtol=1e-6):
        raise ValueError("the frequency grid must be uniform and start at its own step")
    if not np.all(np.isfinite(response)):
        raise ValueError("the response has non-finite values")
    # DC from the lowest point with the path's delay taken out: a long channel turns its phase
    # by a radian or more at df, and the real part alone would shrink the pulse's baseline.
    delay_turn = np.angle(response[1] / response[0]) if response[0] != 0 else 0.0
    dc = (response[0] * np.exp(-1j * delay_turn)).real
    grid = np.concatenate([[0.0], frequency])
    spectrum = np.concatenate([[dc], response]) * trapezoid_spectrum(grid, width, edge, amplitude)
    count = 2 * (len(grid) - 1)
    if resolution is not None:
        if not resolution > 0:
            raise ValueError("resolution must be positive")
        count = max(count, int(2 ** np.ceil(np.log2(1 / (step * resolution)))))
    wave = np.fft.irfft(spectrum, count) * count * step
    time = np.arange(count) / (count * step)
    return time, wave


def dfe_eye(time, wave, ui, pre=2, post=12, steps=64):
    """Best cursor time of a pulse for a one-tap DFE and the eye it leaves.

    The tap cancels h1 exactly, so the eye half-height is h0 less the sum of every other cursor's
    magnitude (pre-cursors and h2 onward). Returns (cursor time, eye, h0, h1).
    """
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    peak = time[int(np.argmax(wave))]
    best = None
    for offset in np.linspace(-ui / 2, ui / 2, steps, endpoint=False):
        cursor = peak + offset
        instants = cursor + ui * np.arange(-pre, post + 1)
        if instants[0] < time[0] or instants[-1] > time[-1]:
            continue
        cursors = np.interp(instants, time, wave)
        h0, h1 = cursors[pre], cursors[pre + 1]
        rest = np.sum(np.abs(cursors)) - abs(h0) - abs(h1)
        eye = h0 - rest
        if best is None or eye > best[1]:
            best = (cursor, eye, h0, h1)
    if best is None:
        raise ValueError("the record is too short for the cursors asked for")
    return best

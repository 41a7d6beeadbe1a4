"""Boadex model of errors and noise"""

import math
import re

import numpy as np

Q_E = 1.602176634e-19
E = math.e

# CR-RC form factors, one-sided densities in V^2/Hz and A^2/Hz, f in Hz
F_WHITE = E**2 / 8
F_FLICKER = E**2 / 2
F_PARALLEL = E**2 / 8


_integrate = getattr(np, "trapezoid", None) or np.trapz


class ModelError(Exception):
    pass


# Figures from block simulations

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text, names):
    """Return the named figures of a printout; every one must be there and numeric."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                value = float(match.group(2))
            except ValueError:
                raise ModelError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise ModelError(f"{match.group(1)} is not finite: {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError("missing figures: " + ", ".join(missing))
    return found


# Noise

def enc_terms(white, flicker, parallel, c_total, tau):
    """ENC terms in electrons: series white (V^2/Hz), series 1/f (V^2, the K of K/f),
    parallel (A^2/Hz), total input capacitance (F) and CR-RC time constant (s)."""
    if tau <= 0 or c_total <= 0 or min(white, flicker, parallel) < 0:
        raise ModelError("noise inputs must be positive")
    enc_white = math.sqrt(F_WHITE * white * c_total**2 / tau) / Q_E
    enc_flicker = math.sqrt(F_FLICKER * flicker * c_total**2) / Q_E
    enc_parallel = math.sqrt(F_PARALLEL * parallel * tau) / Q_E
    return enc_white, enc_flicker, enc_parallel


def enc_total(terms):
    return math.sqrt(sum(term**2 for term in terms))


def shaper_power(frequency, tau):
    """|H(f)|^2 of the CR-RC shaper, unit gain in its step response (t/tau) exp(-t/tau)."""
    x = 2 * math.pi * np.asarray(frequency) * tau
    return x**2 / (1 + x**2) ** 2


def weighted_density(frequency, density, weight):
    """Density that a flat spectrum would need to give the same weighted integral."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    weight = np.asarray(weight, dtype=float)
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0):
        raise ModelError("frequency grid must rise and hold at least three points")
    if not np.all(np.isfinite(density)):
        raise ModelError("density holds a value that is not finite")
    return _integrate(density * weight, frequency) / _integrate(weight, frequency)


def effective_densities(frequency, series_white, series_flicker, parallel, tau):
    """Reduce input-referred current densities (A^2/Hz) to the three ENC densities.

    A series voltage source e on the input capacitance C gives a current density
    (2 pi f C e)^2, so the series parts are divided by (2 pi f)^2 and come out as
    e^2 C^2. Each is weighted by the shaper's own integrand of its term."""
    frequency = np.asarray(frequency, dtype=float)
    omega2 = (2 * math.pi * frequency) ** 2
    shaper = shaper_power(frequency, tau)
    white_c2 = weighted_density(frequency, np.asarray(series_white) / omega2, shaper)
    flicker_c2 = weighted_density(frequency, np.asarray(series_flicker) / omega2 * frequency,
                                  shaper / frequency)
    parallel_density = weighted_density(frequency, parallel, shaper / omega2)
    return white_c2, flicker_c2, parallel_density


def output_autocorrelation(lags, white_c2, flicker_c2, parallel, tau, f_low=100.0, f_high=1e9):
    """Autocorrelation of the shaped noise in electrons^2, from the three densities
    (white and 1/f as e^2 C^2), over the model's CR-RC shaper."""
    frequency = np.logspace(math.log10(f_low), math.log10(f_high), 4000)
    omega2 = (2 * math.pi * frequency) ** 2
    current = white_c2 * omega2 + flicker_c2 * omega2 / frequency + parallel
    spectrum = current * shaper_power(frequency, tau) / omega2 * E**2 / Q_E**2
    lags = np.atleast_1d(np.asarray(lags, dtype=float))
    kernel = np.cos(2 * math.pi * np.outer(lags, frequency))
    return _integrate(spectrum * kernel, frequency, axis=1)


# Pulse shape and gain

def pulse_shape(t, tau, delay, decay=40e-9):
    """CR-RC response to the detector current with its exponential decay, peak 1."""
    t = np.asarray(t, dtype=float)
    s = np.clip(t - delay, 0, None)
    if abs(decay - tau) < 1e-3 * tau:
        decay = tau * 1.001
    return _shape(s, tau, decay) / np.max(_shape(np.linspace(0, 10 * (tau + decay), 20001), tau, decay))


def _shape(s, tau, decay):
    # step response (s/tau) exp(-s/tau) convolved with exp(-s/decay)/decay
    a = 1 / tau - 1 / decay
    return (np.exp(-s / decay) - (1 + a * s) * np.exp(-s / tau)) / (a**2 * tau * decay)


def fit_shape(t, v, decay=40e-9):
    """Fit tau and delay of pulse_shape to one pulse (baseline removed). Returns
    (tau, delay, amplitude, rms residual over the amplitude)."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 20 or np.max(v) <= 0:
        raise ModelError("pulse too short or not positive")
    best = None
    for tau in np.linspace(60e-9, 400e-9, 69):
        for delay in np.linspace(0, 80e-9, 33):
            shape = pulse_shape(t, tau, delay, decay)
            amplitude = np.dot(shape, v) / np.dot(shape, shape)
            error = np.sum((v - amplitude * shape) ** 2)
            if best is None or error < best[0]:
                best = (error, tau, delay, amplitude)
    _, tau, delay, amplitude = best
    # refine around the grid point
    for step_tau, step_delay in ((2.5e-9, 1.25e-9), (0.5e-9, 0.25e-9), (0.1e-9, 0.05e-9)):
        center_tau, center_delay = tau, delay
        for dt in np.arange(-4, 5) * step_tau:
            for dd in np.arange(-4, 5) * step_delay:
                shape = pulse_shape(t, center_tau + dt, max(center_delay + dd, 0), decay)
                amp = np.dot(shape, v) / np.dot(shape, shape)
                error = np.sum((v - amp * shape) ** 2)
                if error < best[0]:
                    best = (error, center_tau + dt, max(center_delay + dd, 0), amp)
        _, tau, delay, amplitude = best
    residual = math.sqrt(best[0] / t.size) / amplitude
    return tau, delay, amplitude, residual


def peaking_time(tau, delay, decay=40e-9):
    t = np.linspace(0, delay + 10 * tau, 20001)
    return t[np.argmax(pulse_shape(t, tau, delay, decay))]


def gain_curve(q_small, a_small, q_large, a_large):
    """Amplitude a q + b q^2 through two measured charges (e-, V)."""
    if q_small <= 0 or q_large <= q_small:
        raise ModelError("charges must be positive and rise")
    matrix = np.array([[q_small, q_small**2], [q_large, q_large**2]])
    a, b = np.linalg.solve(matrix, np.array([a_small, a_large]))
    return a, b


def amplitude(q, gain):
    a, b = gain
    q = np.asarray(q, dtype=float)
    return a * q + b * q**2


# Hold

def hold_transfer(rise, held):
    """Quadratic through the hold's measured points: winner's peak above the idle input
    (V) against the rise of peak_out above its idle level (V)."""
    rise = np.asarray(rise, dtype=float)
    held = np.asarray(held, dtype=float)
    if rise.size < 3 or len(set(rise.tolist())) != rise.size:
        raise ModelError("hold transfer needs three distinct amplitudes")
    return np.polyfit(rise, held, 2)


def held_peak(q, gain, transfer, baseline_offset, dummy_offset):
    """Held amplitude at peak_out above the level that the hold keeps with no event.
    The hold idles on the dummy level, and the winner's peak sits on its own baseline."""
    rise = amplitude(q, gain) + baseline_offset - dummy_offset
    return np.polyval(transfer, rise)


def nonlinearity_pct(q, held, q_full=5000.0):
    """Largest deviation from the least-squares line over its value at full scale."""
    q = np.asarray(q, dtype=float)
    held = np.asarray(held, dtype=float)
    slope, offset = np.polyfit(q, held, 1)
    deviation = np.max(np.abs(held - (slope * q + offset)))
    return 100 * deviation / (slope * q_full)


# Winner dispersion

def offset_sigma(parts):
    """Root sum of squares of (sensitivity, sigma) pairs of independent sources."""
    return math.sqrt(sum((sensitivity * sigma) ** 2 for sensitivity, sigma in parts))


def threshold_spread(channel_parts, dummy_parts, shifter_parts):
    """Per-cell offset sigma (the worse of the channel's and the dummy's cell) and the
    threshold sigma of a channel against the dummy, both cells and the level shifter."""
    channel = offset_sigma(channel_parts)
    dummy = offset_sigma(dummy_parts)
    shifter = offset_sigma(shifter_parts)
    return max(channel, dummy), math.sqrt(channel**2 + dummy**2 + shifter**2), shifter


def pelgrom_sigma(coefficient, width, length, count=1):
    """Threshold sigma of a device from the kit's coefficient (V um), W and L in um."""
    if width <= 0 or length <= 0 or count < 1:
        raise ModelError("device size must be positive")
    return coefficient / math.sqrt(width * length * count)


# Event records

def noise_samples(rng, count, times, white_c2, flicker_c2, parallel, tau):
    """Shaped noise in electrons at the given times, count records of a stationary
    Gaussian process with the model's autocorrelation."""
    times = np.asarray(times, dtype=float)
    lags = np.abs(times[:, None] - times[None, :])
    unique, inverse = np.unique(np.round(lags, 15), return_inverse=True)
    covariance = output_autocorrelation(unique, white_c2, flicker_c2, parallel, tau)[inverse]
    covariance = covariance.reshape(lags.shape)
    covariance += np.eye(times.size) * 1e-9 * covariance[0, 0]
    factor = np.linalg.cholesky(covariance)
    return rng.standard_normal((count, times.size)) @ factor.T


def misidentification_pct(rng, ratio, q_small, offset_sigma_e, noise, tau, delay, count=20000):
    """Per cent of events in which the smaller of two pulses (q_small and ratio * q_small)
    sets the held peak. Each channel has its own shaped noise and cell offset."""
    if ratio < 1:
        raise ModelError("ratio must be at least 1")
    times = np.linspace(0, delay + 3 * tau, 64)
    shape = pulse_shape(times, tau, delay)
    white_c2, flicker_c2, parallel = noise
    small = noise_samples(rng, count, times, white_c2, flicker_c2, parallel, tau)
    large = noise_samples(rng, count, times, white_c2, flicker_c2, parallel, tau)
    offsets = rng.standard_normal((count, 2)) * offset_sigma_e
    peak_small = np.max(q_small * shape + small, axis=1) + offsets[:, 0]
    peak_large = np.max(ratio * q_small * shape + large, axis=1) + offsets[:, 1]
    return 100.0 * np.mean(peak_small > peak_large)


def false_wins_per_us(rng, threshold_e, channel_sigma_e, dummy_sigma_e, noise, tau, channels=4, chips=48,
                      duration=100e-6, step=4e-9):
    """Rate at which any quiet channel rises above the dummy level, in wins per us.
    The threshold is the dummy level above a quiet baseline in electrons, and each chip
    draws the offsets of its channels and of its dummy."""
    white_c2, flicker_c2, parallel = noise
    points = int(round(duration / step))
    frequency = np.fft.rfftfreq(points, step)[1:]
    omega2 = (2 * math.pi * frequency) ** 2
    current = white_c2 * omega2 + flicker_c2 * omega2 / frequency + parallel
    spectrum = current * shaper_power(frequency, tau) / omega2 * E**2 / Q_E**2
    amplitude_scale = np.sqrt(spectrum * points / (2 * step))
    # A quiet spell shorter than the hit's 60 ns decision does not end a win, so
    # the wiggles of one excursion count once.
    quiet_min = max(int(round(60e-9 / step)), 1)
    wins = 0
    for chip in range(chips):
        offsets = rng.standard_normal(channels) * channel_sigma_e
        dummy = threshold_e + rng.standard_normal() * dummy_sigma_e
        above = np.zeros(points, dtype=bool)
        for channel in range(channels):
            phase = rng.standard_normal(frequency.size) + 1j * rng.standard_normal(frequency.size)
            spectrum_line = np.concatenate(([0], amplitude_scale * phase / math.sqrt(2)))
            record = np.fft.irfft(spectrum_line, points)
            above |= record + offsets[channel] > dummy
        wins += count_wins(above, quiet_min)
    return wins / (chips * duration * 1e6)


def count_wins(above, quiet_min):
    """Count rises of a boolean record that follow at least quiet_min samples below."""
    above = np.asarray(above, dtype=bool)
    rises = np.flatnonzero(above[1:] & ~above[:-1]) + 1
    falls = np.flatnonzero(~above[1:] & above[:-1]) + 1
    index = np.searchsorted(falls, rises)
    start_below = np.where(index > 0, falls[np.maximum(index - 1, 0)] if falls.size else 0, 0)
    return int(np.count_nonzero(rises - start_below >= quiet_min))

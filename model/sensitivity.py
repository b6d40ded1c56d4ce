"""Input level at which the envelope reaches a given SNR, from the square law of the model."""
import math

import numpy as np

CARRIER = 40.6e3


class SensitivityError(Exception):
    """A noise spectrum or a model figure that cannot give an estimate."""


def spectrum(frequency, density):
    """Sorted one-sided noise power spectrum (V^2/Hz) from densities in V/rtHz."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or frequency.shape != density.shape or frequency.size < 2:
        raise SensitivityError("the noise spectrum needs matching frequency and density columns")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(density))):
        raise SensitivityError("the noise spectrum holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(density < 0):
        raise SensitivityError("the noise spectrum has a frequency or density below zero")
    order = np.argsort(frequency)
    frequency, power = frequency[order], density[order] ** 2
    keep = np.concatenate(([True], np.diff(frequency) > 0))
    return frequency[keep], power[keep]


def filter_power(frequency, poles):
    """|H(f)|^2 of the baseband, a cascade of real poles with unity gain at dc."""
    response = np.ones_like(frequency)
    for pole in poles:
        if pole <= 0:
            raise SensitivityError(f"baseband pole {pole:g} Hz is not positive")
        response = response / (1 + (frequency / pole) ** 2)
    return response


def mixing_terms(frequency, power, poles, carrier=CARRIER, top=None, step=100.0):
    """Baseband variances per unit of mixer current, before the transimpedance.

    Returns (signal_by_noise, noise_by_noise): the first is the variance of the
    2 s n term for a carrier of 1 V rms at the mixer input (it scales with the
    carrier's mean square), the second that of n^2 less its mean, both through
    the baseband filter and up to half the carrier.
    """
    band = np.linspace(0.0, carrier / 2, 813)
    weight = filter_power(band, poles)

    # s n: the noise around the carrier folds down on both sides
    folded = np.interp(carrier - band, frequency, power) + np.interp(carrier + band, frequency, power)
    signal_by_noise = np.trapezoid(weight * 2 * folded, band)

    # n n: 4 (S2 * S2)(f) one-sided, with S2 the two-sided spectrum S/2
    top = frequency[-1] if top is None else min(top, frequency[-1])
    offset = np.arange(-top, top + step, step)
    half = np.interp(np.abs(offset), frequency, power, right=0.0) / 2
    product = np.array([np.sum(half * np.interp(np.abs(f - offset), frequency, power, right=0.0) / 2) * step
                        for f in band])
    noise_by_noise = np.trapezoid(weight * 4 * product, band)
    return signal_by_noise, noise_by_noise


def sensitivity(gain, a2, transimpedance, signal_by_noise, noise_by_noise, baseband_noise, snr_db=10.0):
    """Tank rms voltage (V) at which the envelope step over the noise of a mark,
    in power, reaches snr_db.

    gain is the carrier gain from the tank to the mixer input, a2 the mixer's
    current per mean square volt, transimpedance that from the mixer's
    differential current to env, and baseband_noise the variance (V^2) that
    the mixer and baseband add at env.
    """
    for name, value in (("gain", gain), ("a2", a2), ("transimpedance", transimpedance)):
        if not value > 0:
            raise SensitivityError(f"{name} {value:g} is not positive")
    for name, value in (("signal_by_noise", signal_by_noise), ("noise_by_noise", noise_by_noise),
                        ("baseband_noise", baseband_noise)):
        if not (value >= 0 and math.isfinite(value)):
            raise SensitivityError(f"{name} {value:g} is not a variance")
    ratio = 10 ** (snr_db / 10)
    scale = a2 * transimpedance

    # step^2 = alpha u^2 and noise = k u + c, with u the tank mean square
    alpha = (scale * gain**2) ** 2
    k = scale**2 * gain**2 * signal_by_noise
    c = scale**2 * noise_by_noise + baseband_noise
    u = (ratio * k + math.sqrt((ratio * k) ** 2 + 4 * alpha * ratio * c)) / (2 * alpha)
    return math.sqrt(u)


def tail(z):
    """Probability that a unit gaussian exceeds z."""
    return 0.5 * math.erfc(z / math.sqrt(2))


def decision_level(gain, a2, transimpedance, signal_by_noise, noise_by_noise, baseband_noise, slice_level,
                   error_rate=1e-3):
    """Tank rms voltage (V) at which a mark's envelope falls below a slice
    slice_level (V) above the silent mean in error_rate of its decisions."""
    if not slice_level > 0 or not 0 < error_rate < 0.5:
        raise SensitivityError("the slice must sit above the silent mean and the error rate below one half")
    scale = a2 * transimpedance
    z = _inverse_tail(error_rate)
    step = scale * gain**2
    k = scale**2 * gain**2 * signal_by_noise
    c = scale**2 * noise_by_noise + baseband_noise
    # step u - slice = z sqrt(k u + c), with u the tank mean square
    b = 2 * step * slice_level + z * z * k
    u = (b + math.sqrt(b * b - 4 * step**2 * (slice_level**2 - z * z * c))) / (2 * step**2)
    return math.sqrt(u)


def _inverse_tail(probability):
    """z at which tail(z) equals probability, by bisection."""
    low, high = -40.0, 40.0
    for _ in range(200):
        middle = 0.5 * (low + high)
        if tail(middle) > probability:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def false_wakes(silent_sigma, slice_level, word, max_errors, decisions_per_hour=3.6e6):
    """False calibrations and false wake-ups an hour in silence.

    A calibration starts on two tone decisions in a row; in the hold that
    follows, silence matches the word only if enough of the samples of its
    ones read tone. Decisions 1 ms apart are taken as independent, since the
    envelope's main pole is near 700 Hz. Returns (tone probability of one
    decision, calibrations an hour, wake-ups an hour)."""
    if not silent_sigma > 0:
        raise SensitivityError("the silent envelope's spread must be positive")
    p = tail(slice_level / silent_sigma)
    calibrations = decisions_per_hour * p * p
    ones = 3 * bin(word & 0xFFFF).count("1")
    zeros = 48 - ones
    limit = min(max_errors, 7, 3 * min(ones // 3, zeros // 3) - 1)
    match = 0.0
    # a match needs at most limit disagreements: missed ones plus zeros read as tone
    for missed in range(0, limit + 1):
        for flipped in range(0, limit - missed + 1):
            match += (math.comb(ones, missed) * (1 - p) ** missed * p ** (ones - missed)
                      * math.comb(zeros, flipped) * p**flipped * (1 - p) ** (zeros - flipped))
    # the window is compared at up to 33 decisions of a hold that ends after 96 clean ones
    return p, calibrations, calibrations * min(1.0, 33 * match)

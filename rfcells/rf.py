"""S-parameter, noise, tone and intercept arithmetic of the LNA's benches."""

import math

import numpy as np
import skrf

BAND_HZ = (2400e6, 2483.5e6)
CENTRE_HZ = 2.44e9
BOLTZMANN = 1.380649e-23
T0_KELVIN = 290.0
Z0_OHM = 50.0


class FigureError(ValueError):
    """A figure that the data can't give."""


def db20(values):
    """Magnitude in dB of a voltage ratio or S-parameter."""
    return 20 * np.log10(np.abs(np.asarray(values)))


def in_band(frequency, values, band=BAND_HZ):
    """The values at the frequencies inside the band, ends included."""
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.shape != values.shape[:1]:
        raise FigureError(f"{len(frequency)} frequencies against {len(values)} values")
    inside = (frequency >= band[0] * (1 - 1e-12)) & (frequency <= band[1] * (1 + 1e-12))
    if not inside.any():
        raise FigureError(f"no point between {band[0] / 1e6:g} and {band[1] / 1e6:g} MHz")
    return values[inside]


def worst_in_band(frequency, values, worst="max", band=BAND_HZ):
    """The largest (worst="max") or smallest (worst="min") value inside the band."""
    inside = np.asarray(in_band(frequency, values, band), dtype=float)
    if not np.all(np.isfinite(inside)):
        raise FigureError("a value in the band is not a number")
    if worst == "max":
        return float(inside.max())
    if worst == "min":
        return float(inside.min())
    raise ValueError(f"worst is max or min, not {worst!r}")


def at_frequency(frequency, values, target):
    """The value at the sweep's point at the target frequency, to a part in a million."""
    frequency = np.asarray(frequency, dtype=float)
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise FigureError(f"the sweep has no point at {target / 1e9:g} GHz")
    return np.asarray(values)[index]


def network(frequency, s11, s21, s12, s22, z0=Z0_OHM):
    """A scikit-rf two-port from the four S-parameter vectors."""
    s = np.stack([np.stack([s11, s12], axis=-1), np.stack([s21, s22], axis=-1)], axis=-2)
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency, dtype=float), unit="Hz"),
                        s=s, z0=z0)


def s_from_terminated_ac(v_in, v_out, v_source):
    """S11 and S21 of a two-port driven through a Z0 source resistor and loaded by Z0, from its node voltages."""
    v_in, v_out, v_source = (np.asarray(v, dtype=complex) for v in (v_in, v_out, v_source))
    return 2 * v_in / v_source - 1, 2 * v_out / v_source


def largest_difference_db(first, second):
    """Largest difference in dB between two vectors of voltage ratios."""
    difference = np.abs(db20(first) - db20(second))
    if difference.size == 0 or not np.all(np.isfinite(difference)):
        raise FigureError("no finite difference to compare")
    return float(difference.max())


def mu_factor(two_port):
    """Edwards and Sinsky's mu at each frequency of a scikit-rf two-port (the load-side form)."""
    s = two_port.s
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - delta * np.conj(s11)) + np.abs(s12 * s21))


def smallest_mu(two_port):
    """The smallest mu over the two-port's sweep."""
    mu = mu_factor(two_port)
    if mu.size == 0 or not np.all(np.isfinite(mu)):
        raise FigureError("mu is not a number at some frequency")
    return float(mu.min())


def noise_figure_db(input_noise, source_ohm=Z0_OHM):
    """Noise figure from the input-referred noise density in V/sqrt(Hz) of a run whose source resistor is at T0."""
    density = np.asarray(input_noise, dtype=float) ** 2
    return 10 * np.log10(density / (4 * BOLTZMANN * T0_KELVIN * source_ohm))


def noise_figure_added_source_db(input_noise, source_ohm=Z0_OHM):
    """Noise figure of a run with a noiseless source resistor, its 4kT0Rs added back to the input noise."""
    source = 4 * BOLTZMANN * T0_KELVIN * source_ohm
    return 10 * np.log10((np.asarray(input_noise, dtype=float) ** 2 + source) / source)


def dbm(amplitude, ohm=Z0_OHM):
    """Power in dBm of a sine of the given peak amplitude across a resistor."""
    return 10 * math.log10(amplitude ** 2 / (2 * ohm) / 1e-3)


def available_dbm(source_amplitude, ohm=Z0_OHM):
    """Available power in dBm of a sine source of the given open-circuit peak amplitude behind a resistor."""
    return 10 * math.log10(source_amplitude ** 2 / (8 * ohm) / 1e-3)


def source_amplitude(available, ohm=Z0_OHM):
    """Open-circuit peak amplitude of a source behind a resistor that makes the available power in dBm."""
    return math.sqrt(8 * ohm * 1e-3 * 10 ** (available / 10))


def tone_amplitude(time, signal, frequency, start, stop, points_per_period=64):
    """Peak amplitude of one tone by a single-bin DFT over a window of whole periods.

    The transient's points are resampled onto a uniform grid first, since ngspice steps unevenly.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise FigureError("the transient has no waveform to read")
    if np.any(np.diff(time) <= 0):
        raise FigureError("the transient's time points do not rise")
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15 or stop <= start:
        raise FigureError(f"the window {start:g} s to {stop:g} s is not inside the run, "
                          f"{time[0]:g} s to {time[-1]:g} s")
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 * max(1.0, periods) or round(periods) < 1:
        raise FigureError(f"the window holds {periods:.6g} periods of {frequency / 1e9:g} GHz, not a whole number")

    count = int(round(periods)) * points_per_period
    grid = start + np.arange(count) * (stop - start) / count
    samples = np.interp(grid, time, signal)
    return float(2 / count * abs(np.sum(samples * np.exp(-2j * np.pi * frequency * grid))))


def input_p1db(input_dbm, output_dbm):
    """Input 1 dB compression point of a level sweep, against the gain at its lowest level.

    The levels must rise. The point is interpolated between the last level within 1 dB and the first beyond it,
    linearly in input power in mW, in which weak compression grows in proportion.
    """
    levels = np.asarray(input_dbm, dtype=float)
    gain = np.asarray(output_dbm, dtype=float) - levels
    if levels.size < 2 or levels.shape != gain.shape:
        raise FigureError("a level sweep needs two levels or more, each with its output")
    if np.any(np.diff(levels) <= 0):
        raise FigureError("the sweep's levels do not rise")
    if not np.all(np.isfinite(gain)):
        raise FigureError("an output level is not a number")

    compression = gain[0] - gain
    beyond = np.flatnonzero(compression >= 1)
    if beyond.size == 0:
        raise FigureError(f"the gain never falls 1 dB below its {gain[0]:.3f} dB at {levels[0]:g} dBm, "
                          f"up to {levels[-1]:g} dBm")
    after = int(beyond[0])
    before = after - 1
    share = (1 - compression[before]) / (compression[after] - compression[before])
    power = 10 ** (levels / 10)
    return float(10 * np.log10(power[before] + share * (power[after] - power[before])))


def im3_frequencies(first, second):
    """The lower and upper third-order products of two tones, 2 f1 - f2 and 2 f2 - f1."""
    low, high = sorted((first, second))
    return 2 * low - high, 2 * high - low


def level_intercept(input_dbm, fundamental_dbm, im3_dbm):
    """Input intercept in dBm of one side at one level, from its output fundamental and IM3 in dBm."""
    return float(input_dbm + (fundamental_dbm - im3_dbm) / 2)


def intercept(input_dbm, fundamental_dbm, im3_dbm):
    """Input intercept in dBm at the first of two levels, and the IM3 slope between them, for one side."""
    if len(input_dbm) != 2 or len(fundamental_dbm) != 2 or len(im3_dbm) != 2:
        raise FigureError("an intercept takes two levels, each with its fundamental and IM3")
    if input_dbm[1] <= input_dbm[0]:
        raise FigureError("the second level must lie above the first")
    iip3 = level_intercept(input_dbm[0], fundamental_dbm[0], im3_dbm[0])
    slope = (im3_dbm[1] - im3_dbm[0]) / (input_dbm[1] - input_dbm[0])
    return float(iip3), float(slope)


def worse_side(lower, upper):
    """The worse of the two sides' (IIP3, slope): the lower IIP3, and the slope farther from 3."""
    iip3 = min(lower[0], upper[0])
    slope = max((lower[1], upper[1]), key=lambda value: abs(value - 3))
    return iip3, slope


def startup_error_pct(settled, operating):
    """Largest absolute error in percent of the settled supply currents against the operating point's."""
    if operating <= 0:
        raise FigureError(f"the operating point draws {operating:g}, not a positive current")
    if len(settled) == 0:
        raise FigureError("no ramp to judge")
    return float(max(abs(current / operating - 1) for current in settled) * 100)


def mirror_error_pct(measured, targets):
    """Largest absolute error in percent of the branches' currents against their targets, both keyed by name."""
    if not targets or set(measured) != set(targets):
        raise FigureError(f"branches {sorted(measured)} against targets {sorted(targets)}")
    for name, target in targets.items():
        if target <= 0:
            raise FigureError(f"branch {name} asks for {target:g}, not a positive current")
    return float(max(abs(measured[name] / targets[name] - 1) for name in targets) * 100)

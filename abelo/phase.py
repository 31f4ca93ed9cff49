"""Phase and frequency of ring outputs from their zero crossings."""

import numpy as np
from scipy.optimize import brentq

FLOOR_V = 0.05              # least amplitude that counts as oscillating
SETTLED = 0.01              # largest change of amplitude between the halves of the window


class ReadingError(ValueError):
    """Waveforms that can't give a phase: too short, flat, or garbled."""


def crossings(time, value, rising):
    """Times at which value crosses zero in the given sense, from the cubic through the two samples
    either side of each crossing (linear at the ends of the record)."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.ndim != 1 or len(time) < 2:
        raise ReadingError("time and value must be equal one-dimensional arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise ReadingError("waveform holds a value that is not a number")
    if np.any(np.diff(time) <= 0):
        raise ReadingError("time does not increase")
    before, after = value[:-1], value[1:]
    found = (before < 0) & (after >= 0) if rising else (before >= 0) & (after < 0)
    index = np.nonzero(found)[0]
    share = -before[index] / (after[index] - before[index])
    linear = time[index] + share * (time[index + 1] - time[index])
    # A line between samples misreads a curved edge: at 56 samples a period it moved single steps of
    # the extracted ring by up to 0.06 degrees with the placement of the time grid.
    return np.array([cubic(time, value, at) if 0 < at < len(time) - 2 else guess for at, guess in zip(index, linear)])


def cubic(time, value, at):
    """The root between samples at and at + 1 of the cubic through samples at - 1 to at + 2."""
    width = time[at + 1] - time[at]
    scaled = (time[at - 1:at + 3] - time[at]) / width
    fit = np.polynomial.Polynomial.fit(scaled, value[at - 1:at + 3], 3, domain=[-1, 2], window=[-1, 2])
    return float(time[at] + width * brentq(fit, 0.0, 1.0, xtol=1e-12))


def period(time, value):
    """Mean period over whole cycles, from the first to the last rising crossing."""
    rises = crossings(time, value, True)
    if len(rises) < 3:
        raise ReadingError(f"only {len(rises)} rising crossings: the signal does not oscillate over the window")
    return (rises[-1] - rises[0]) / (len(rises) - 1)


def amplitude(time, value):
    """Half the peak-to-peak of value, refused below the floor or when it moves between the two halves of the window."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    middle = (time[0] + time[-1]) / 2
    earlier, later = (float(np.ptp(value[side]) / 2) for side in (time <= middle, time >= middle))
    if min(earlier, later) < FLOOR_V:
        raise ReadingError(f"amplitude {1e3 * min(earlier, later):.3g} mV, below {1e3 * FLOOR_V:g} mV: the signal does not oscillate")
    # A ring below start-up still crosses zero for a while as it dies out, so the amplitude must hold
    if abs(later - earlier) > SETTLED * earlier:
        raise ReadingError(f"amplitude moves from {1e3 * earlier:.1f} to {1e3 * later:.1f} mV over the window: the ring has not settled")
    return float(np.ptp(value) / 2)


def delay_degrees(time, value, reference, cycle):
    """Phase delay after the reference time, as the circular mean of rising crossings and falling crossings less half a period.

    An offset moves the two crossings by equal and opposite amounts, so their mean keeps the phase of the fundamental.
    Only whole cycles are taken: as many rising as falling crossings.
    """
    rises = crossings(time, value, True)
    falls = crossings(time, value, False)
    rises, falls = rises[rises >= reference], falls[falls >= reference]
    count = min(len(rises), len(falls))
    if count < 2:
        raise ReadingError(f"only {count} whole cycles after the reference")
    angles = np.concatenate([rises[:count] - reference, falls[:count] - reference - cycle / 2]) / cycle * 2 * np.pi
    mean = np.angle(np.mean(np.exp(1j * angles)))
    return float(np.degrees(mean) % 360.0)


def ring_phases(time, outputs):
    """Delays in degrees of the 2N phases d0..d(N-1), -d0..-d(N-1) of N differential outputs, against the fundamental of d0.

    Every output must swing above the floor with an amplitude that holds over the window.
    """
    outputs = [np.asarray(value, float) for value in outputs]
    if len(outputs) < 2:
        raise ReadingError("a ring needs two outputs or more")
    cycle = period(time, outputs[0])
    for value in outputs:
        amplitude(time, value)
    reference = float(np.asarray(time, float)[0])
    delays = [delay_degrees(time, value, reference, cycle) for value in outputs]
    delays += [delay_degrees(time, -value, reference, cycle) for value in outputs]
    return cycle, [(delay - delays[0]) % 360.0 for delay in delays]


def steps(phases):
    """Steps between neighbouring phases in degrees, the last closing back to the first, each in [0, 360)."""
    following = list(phases[1:]) + [phases[0]]
    return [float((after - before) % 360.0) for before, after in zip(phases, following)]


def step_error(phases, count=None):
    """Worst deviation of the steps from 360 / count degrees."""
    taken = steps(phases)
    nominal = 360.0 / (count or len(taken))
    return max(abs(step - nominal) for step in taken)


def code_error(phases):
    """Worst deviation of each phase from its nominal place, k times 360 / count degrees after the first."""
    nominal = 360.0 / len(phases)
    return max(abs((value - phases[0] - nominal * k + 180.0) % 360.0 - 180.0) for k, value in enumerate(phases))

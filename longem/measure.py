from dataclasses import dataclass

import numpy as np


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Margins:
    pm_deg: float
    ugf_hz: float
    gain_margin_db: float | None    # None when the phase never reaches -180 deg
    crossings: int                  # unity crossings of |T|


def _crossings(values, level):
    """Where values pass level: the index of the sample before each crossing, and the fraction of the step."""
    above = values > level
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (values[index] - level) / (values[index] - values[index + 1])
    return index, fraction


def _at(values, index, fraction):
    return values[index] + fraction * (values[index + 1] - values[index])


def _checked(frequencies, loop_gain):
    try:
        frequencies = np.asarray(frequencies, dtype=float)
        loop_gain = np.asarray(loop_gain, dtype=complex)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"frequencies and loop gain must be numbers ({error})") from None

    if frequencies.ndim != 1 or loop_gain.ndim != 1:
        raise MeasureError("frequencies and loop gain must be one-dimensional")
    if frequencies.size == 0:
        raise MeasureError("no samples")
    if frequencies.size != loop_gain.size:
        raise MeasureError(f"{frequencies.size} frequencies but {loop_gain.size} loop-gain samples")
    if not np.all(np.isfinite(frequencies)) or not np.all(np.isfinite(loop_gain)):
        raise MeasureError("frequencies and loop gain must be finite")
    if frequencies[0] <= 0:
        raise MeasureError(f"frequencies must be positive (the first is {frequencies[0]:g} Hz)")
    if np.any(np.diff(frequencies) <= 0):
        step = int(np.flatnonzero(np.diff(frequencies) <= 0)[0])
        raise MeasureError(f"frequencies must be strictly increasing "
                           f"({frequencies[step]:g} Hz is followed by {frequencies[step + 1]:g} Hz)")
    if np.any(loop_gain == 0):
        step = int(np.flatnonzero(loop_gain == 0)[0])
        raise MeasureError(f"loop gain is zero at {frequencies[step]:g} Hz")
    return frequencies, loop_gain


def tian_loop_gain(load, driver, through):
    """Loop gain from Tian's two runs of a probe in series with the driver.

    load and driver are the voltages on the two sides of the probe's 0 V source
    in the run that drives that source, and through is the current from the
    driver side into the load side in the run that drives the probe's current
    source into the load side. The result is positive at DC for negative feedback.
    """
    driver_ratio = -driver / load
    current_ratio = -through / (1.0 + through)
    return (driver_ratio * current_ratio - 1.0) / (driver_ratio + current_ratio + 2.0)


def loop_margins(frequencies, loop_gain):
    frequencies, loop_gain = _checked(frequencies, loop_gain)

    # SIGN AT THE LOWEST FREQUENCY
    if loop_gain[0].real <= 0:
        raise MeasureError(f"loop gain at {frequencies[0]:g} Hz is {loop_gain[0]:.4g}, "
                           f"not in the negative-feedback sense (its real part must be positive)")

    # Both curves are interpolated linearly in log f, so log|T| and the phase share the
    # fraction found for a crossing. np.unwrap assumes that the phase moves by less than
    # 180 deg from one sample to the next, so a resonance sharper than the sample spacing
    # will be unwrapped onto the wrong branch.
    log_frequency = np.log10(frequencies)
    log_magnitude = np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))

    # UNITY CROSSINGS
    index, fraction = _crossings(log_magnitude, 0.0)
    if index.size == 0:
        raise MeasureError(f"|T| never crosses unity between {frequencies[0]:g} Hz and "
                           f"{frequencies[-1]:g} Hz (it runs from {abs(loop_gain[0]):.4g} "
                           f"to {abs(loop_gain[-1]):.4g})")
    margins = 180.0 + _at(phase, index, fraction)
    least = int(np.argmin(margins))
    ugf = 10 ** _at(log_frequency, index, fraction)[least]

    # GAIN MARGIN
    index, fraction = _crossings(phase, -180.0)
    gain_margin = None
    if index.size:
        gain_margin = float(np.min(-20.0 * _at(log_magnitude, index, fraction)))

    return Margins(pm_deg=float(margins[least]), ugf_hz=float(ugf),
                   gain_margin_db=gain_margin, crossings=int(margins.size))


# PREDICTIONS AGAINST SIMULATION
PREDICTED = ("iout_ua", "gm1_us", "pm_deg")
REPLICA_LIMIT = 1e-3       # of VBN or IOUT, that adding the gm1 replica may move


def _figure(found, name, side):
    value = found.get(name)
    if value is None:
        raise MeasureError(f"the {side} gives no {name}")
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"the {side} gives {name} = {value!r}, not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"the {side} gives {name} = {value}")
    return value


def prediction_errors(predicted, simulated):
    """Simulated IOUT and gm1 over the predicted ones, and the simulated margin less the predicted one."""
    ratios = {}
    for name, figure in (("iout_ua", "iout_ratio"), ("gm1_us", "gm1_ratio")):
        guess = _figure(predicted, name, "prediction")
        if guess <= 0:
            raise MeasureError(f"the prediction gives {name} = {guess:g}, which no ratio can use")
        ratios[figure] = _figure(simulated, name, "simulation") / guess
    ratios["pm_error_deg"] = (_figure(simulated, "pm_deg", "simulation")
                              - _figure(predicted, "pm_deg", "prediction"))
    return ratios


def replica_shift(without, with_replica):
    """The largest relative move of VBN and IOUT that adding the replica causes, and its name."""
    moves = {}
    for name in ("vbn_v", "iout_ua"):
        before = _figure(without, name, "run without the replica")
        after = _figure(with_replica, name, "run with the replica")
        if before == 0:
            raise MeasureError(f"the run without the replica gives {name} = 0")
        moves[name] = abs(after / before - 1.0)
    name = max(moves, key=moves.get)
    return moves[name], name

import re
from dataclasses import dataclass
from pathlib import Path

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


# SETTLING AFTER A SUPPLY RAMP
IOUT_LEAST = 1e-6          # A, below which the core has not started
SPAN_SLACK = 1e-6          # of the window, that the data may miss at either end
PREFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "": 1.0}
SPICE_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)")


def si_number(text):
    """A number with an optional SI prefix of f, p, n, u, m or k, as in 10u."""
    match = SPICE_NUMBER.fullmatch(str(text).strip())
    if match is None:
        raise MeasureError(f"{text!r} is not a number with a prefix of f, p, n, u, m or k")
    return float(match[1]) * PREFIXES[match[2]]


def read_wrdata(path):
    """Time and one vector from a file of ngspice's wrdata, with or without its line of names."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    except UnicodeDecodeError:
        raise MeasureError(f"{path} is not text") from None
    rows = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
            if line.strip()]

    # A row cut short can still read as two numbers, so the file must end its last line.
    if rows and not text.endswith("\n"):
        raise MeasureError(f"{path}, line {rows[-1][0]}: the last row is cut short")

    # wr_vecnames adds the names as the first line
    if rows and not any(_is_float(field) for field in rows[0][1]):
        number, names = rows.pop(0)
        if len(names) != 2:
            raise MeasureError(f"{path}, line {number}: two names wanted, not {' '.join(names)!r}")
    if not rows:
        raise MeasureError(f"{path} holds no data")

    data = np.empty((len(rows), 2))
    for row, (number, fields) in enumerate(rows):
        values = [float(field) for field in fields if _is_float(field)]
        if len(fields) != 2 or len(values) != 2 or not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}, line {number}: two finite numbers wanted, not "
                               f"{' '.join(fields)!r}")
        data[row] = values
    return data[:, 0], data[:, 1]


def _is_float(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def settle_time(time, iout, ramp_end, window, dc, band=0.01):
    """Time from ramp_end to the last instant of the window at which iout is outside the band.

    The band is dc (1 +/- band), its edges inside. The result is 0 when iout is
    inside from ramp_end to the end of the window, and the window length when
    iout ends the window outside the band or below 1 uA. Each exit from the band
    is interpolated linearly between samples.
    """
    try:
        time = np.asarray(time, dtype=float)
        iout = np.asarray(iout, dtype=float)
        ramp_end, window, dc, band = (float(value) for value in (ramp_end, window, dc, band))
    except (TypeError, ValueError) as error:
        raise MeasureError(f"time, IOUT and the settling limits must be numbers "
                           f"({error})") from None

    # CHECKS
    if time.ndim != 1 or iout.ndim != 1:
        raise MeasureError("time and IOUT must be one-dimensional")
    if time.size != iout.size:
        raise MeasureError(f"{time.size} time points but {iout.size} IOUT samples")
    if not all(np.isfinite(value) for value in (ramp_end, window, dc, band)):
        raise MeasureError(f"the end of the ramp ({ramp_end:g} s), the window ({window:g} s), "
                           f"the DC value ({dc:g} A) and the band ({band:g}) must be finite")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(iout)):
        raise MeasureError("time and IOUT must be finite")
    if window <= 0 or not 0 < band < 1:
        raise MeasureError(f"the window ({window:g} s) must be positive and the band "
                           f"({band:g}) between 0 and 1")
    if dc < IOUT_LEAST:
        raise MeasureError(f"the started core's DC value is below 1 uA ({dc * 1e6:.4g} uA)")
    if np.any(np.diff(time) <= 0):
        step = int(np.flatnonzero(np.diff(time) <= 0)[0])
        raise MeasureError(f"time must rise ({time[step]:.9g} s is followed by "
                           f"{time[step + 1]:.9g} s)")

    end = ramp_end + window
    slack = SPAN_SLACK * window
    if np.count_nonzero((time >= ramp_end - slack) & (time <= end + slack)) < 2:
        raise MeasureError(f"fewer than two samples between {ramp_end:g} s and {end:g} s")
    if time[0] > ramp_end + slack:
        raise MeasureError(f"the data start at {time[0]:.9g} s, after the end of the ramp "
                           f"at {ramp_end:g} s")
    if time[-1] < end - slack:
        raise MeasureError(f"the data end at {time[-1]:.9g} s, before the end of the window "
                           f"at {end:g} s")

    # WAVEFORM OVER THE WINDOW
    within = (time > ramp_end) & (time < end)
    times = np.concatenate(([ramp_end], time[within], [end]))
    values = np.concatenate(([np.interp(ramp_end, time, iout)], iout[within],
                             [np.interp(end, time, iout)]))

    # FINAL VALUE
    upper = dc * (1 + band)
    lower = dc * (1 - band)
    if values[-1] < IOUT_LEAST or not lower <= values[-1] <= upper:
        return window

    # LAST EXIT
    # The last crossing of each edge is an exit, because the window ends inside.
    # The lower edge is taken on the negated waveform so that "outside" stays strict.
    exits = [ramp_end]
    for waveform, level in ((values, upper), (-values, -lower)):
        index, fraction = _crossings(waveform, level)
        if index.size:
            exits.append(_at(times, index[-1], fraction[-1]))
    return float(max(exits) - ramp_end)

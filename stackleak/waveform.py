import math
import numbers
from dataclasses import dataclass

import numpy as np

# The input change that both the model and the reference run: a linear ramp rail to rail, with
# steps of at most EDGE_STEP across it.
EDGE_START = 100e-12        # s
EDGE = 50e-12               # s
EDGE_STEP = 5e-12           # s

BAND_FRACTION = 0.1         # of the DC excursion, old state to new state
BAND_FLOOR = 1e-3           # V
DUE = 10e-3                 # V, peak departure that calls for a t90


class WaveformError(RuntimeError):
    pass


@dataclass(frozen=True)
class Figure:
    dc_before: float        # V
    dc_after: float         # V
    band: float             # V
    peak: float             # V
    departure: float        # V, peak - dc_after
    due: bool
    t90: float | None       # s after the 50 % point of the edge
    slope: float | None     # s/V, dt90/dV

    def fields(self):
        """The figure as a net's entry of the settling results."""
        return {"dc_before_V": self.dc_before, "dc_after_V": self.dc_after, "band_V": self.band,
                "peak_V": self.peak, "due": self.due, "t90_s": self.t90, "slope_s_per_V": self.slope}


def edge_mid():
    return EDGE_START + EDGE / 2


def band(dc_before, dc_after):
    return max(BAND_FRACTION * abs(dc_after - dc_before), BAND_FLOOR)


def due_disagreement(model_departure, reference_departure):
    """True where exactly one side is due and the other peak is short of DUE by more than 5 %."""
    model = _number(model_departure, "model departure", "due check")
    reference = _number(reference_departure, "reference departure", "due check")
    if (abs(model) >= DUE) == (abs(reference) >= DUE):
        return False
    return min(abs(model), abs(reference)) < 0.95 * DUE


# INPUT CHECKS

def _number(value, name, where):
    if isinstance(value, bool) or not isinstance(value, numbers.Real) or not math.isfinite(value):
        raise WaveformError(f"{where}: {name} is {value!r}, not a finite number")
    return float(value)


def _samples(times, values, where):
    try:
        times = np.asarray(times, dtype=float)
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise WaveformError(f"{where}: waveform is not numeric ({exc})") from exc

    if times.ndim != 1 or values.ndim != 1:
        raise WaveformError(f"{where}: times and values must be flat arrays, not of shapes "
                            f"{times.shape} and {values.shape}")
    if len(times) != len(values):
        raise WaveformError(f"{where}: {len(times)} times against {len(values)} values")
    if len(times) < 2:
        raise WaveformError(f"{where}: waveform needs at least 2 samples, it has {len(times)}")

    for name, array in (("time", times), ("value", values)):
        bad = np.flatnonzero(~np.isfinite(array))
        if bad.size:
            raise WaveformError(f"{where}: {name} {array[bad[0]]} at sample {bad[0]} is not finite")
    stalled = np.flatnonzero(np.diff(times) <= 0)
    if stalled.size:
        index = stalled[0]
        raise WaveformError(f"{where}: times do not increase at sample {index + 1} "
                            f"({times[index]:.6g} s, then {times[index + 1]:.6g} s)")
    return times, values


# MEASUREMENT

def measure(times, values, dc_before, dc_after, edge_mid, where):
    dc_before = _number(dc_before, "dc_before", where)
    dc_after = _number(dc_after, "dc_after", where)
    edge_mid = _number(edge_mid, "edge_mid", where)
    times, values = _samples(times, values, where)

    width = band(dc_before, dc_after)
    departures = values - dc_after
    index = int(np.argmax(np.abs(departures)))
    peak = float(values[index])
    departure = float(departures[index])
    due = abs(departure) >= DUE

    # A net that ends outside its band has no last exit yet, whether it is due or not.
    outside = np.flatnonzero(np.abs(departures) > width)
    if outside.size and outside[-1] == len(values) - 1:
        raise WaveformError(f"{where}: ends {departures[-1] * 1e3:+.4g} mV from its final DC value "
                            f"{dc_after:.6g} V at {times[-1]:.6g} s, outside its band of {width * 1e3:.4g} mV "
                            f"(the run stopped before the net settled)")
    if not due:
        return Figure(dc_before, dc_after, width, peak, departure, False, None, None)

    # A due net inside its band throughout did not start from its old DC value.
    if not outside.size:
        raise WaveformError(f"{where}: peak departure {departure * 1e3:+.4g} mV is due, but the net never "
                            f"leaves its band of {width * 1e3:.4g} mV around {dc_after:.6g} V")

    # LAST EXIT
    last = outside[-1]
    edge = math.copysign(width, departures[last])
    step = times[last + 1] - times[last]
    rise = departures[last + 1] - departures[last]
    crossing = times[last] + (edge - departures[last]) / rise * step
    return Figure(dc_before, dc_after, width, peak, departure, True, float(crossing - edge_mid), float(step / rise))

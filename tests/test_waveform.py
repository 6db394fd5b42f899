import dataclasses
import math
import re

import numpy as np
import pytest

from stackleak import waveform
from stackleak.waveform import WaveformError

WHERE = "sg13g2_nand3_1 A 111 to 011 net net2"
EDGE = 125e-12              # 50 % point of a 50 ps ramp from 100 ps
TAU = 2e-6
NS = 1e-9
MV = 1e-3


def decay(dc_before, start, final, points=40001, span=12):
    """dc_before until the edge, then start at the edge, decaying to final with time constant TAU."""
    after = np.linspace(0.0, span * TAU, points)
    times = np.concatenate([[0.0], EDGE + after])
    values = np.concatenate([[dc_before], final + (start - final) * np.exp(-after / TAU)])
    return times, values


def closed_form(start, final, width):
    """t90 and dt90/dV of decay() where it last crosses the band edge."""
    return TAU * math.log(abs(start - final) / width), -math.copysign(TAU / width, start - final)


def measure(times, values, dc_before, dc_after, edge_mid=EDGE):
    return waveform.measure(times, values, dc_before, dc_after, edge_mid, WHERE)


def steps(values_mv, dc_before=0.0, dc_after=0.0, edge_mid=EDGE):
    """Samples 1 ns apart from time zero, given in mV."""
    times = np.arange(len(values_mv)) * NS
    return measure(times, np.array(values_mv) * MV, dc_before, dc_after, edge_mid)


# BAND

@pytest.mark.parametrize("excursion, expected", [(9.9 * MV, 1e-3), (10.1 * MV, 1.01e-3),
                                                 (9.99 * MV, 1e-3), (10.01 * MV, 1.001e-3),
                                                 (0.0, 1e-3), (0.467, 46.7e-3)])
def test_band_is_the_larger_of_fraction_and_floor(excursion, expected):
    assert waveform.band(0.3, 0.3 + excursion) == pytest.approx(expected, rel=1e-9)
    assert waveform.band(0.3 + excursion, 0.3) == pytest.approx(expected, rel=1e-9)


# SETTLING TIME

@pytest.mark.parametrize("dc_before, dc_after", [(0.0, 1.2), (1.2, 0.3)])
def test_monotone_approach_meets_the_closed_form(dc_before, dc_after):
    figure = measure(*decay(dc_before, dc_before, dc_after), dc_before, dc_after)
    width = 0.1 * abs(dc_after - dc_before)
    t90, slope = closed_form(dc_before, dc_after, width)
    assert figure.band == pytest.approx(width, rel=1e-12)
    assert figure.peak == dc_before
    assert figure.departure == pytest.approx(dc_before - dc_after, rel=1e-12)
    assert figure.due
    assert figure.t90 == pytest.approx(t90, rel=1e-6)
    assert figure.slope == pytest.approx(slope, rel=1e-3)
    assert (figure.slope > 0) == (dc_after > dc_before)


def test_kick_past_the_rail_takes_the_band_from_the_dc_excursion():
    figure = measure(*decay(0.0, -0.4, 0.067), 0.0, 0.067)
    t90, slope = closed_form(-0.4, 0.067, 6.7e-3)
    assert figure.band == pytest.approx(6.7e-3, rel=1e-12)
    assert figure.peak == -0.4
    assert figure.departure == pytest.approx(-0.467, rel=1e-12)
    assert figure.t90 == pytest.approx(t90, rel=1e-6)
    assert figure.slope == pytest.approx(slope, rel=1e-3)
    assert figure.slope > 0


def test_overshoot_back_to_the_same_dc_value():
    figure = measure(*decay(0.0, -0.2176, 0.0), 0.0, 0.0)
    t90, slope = closed_form(-0.2176, 0.0, 1e-3)
    assert figure.band == 1e-3
    assert figure.due
    assert figure.peak == -0.2176
    assert figure.t90 == pytest.approx(t90, rel=1e-6)
    assert figure.t90 == pytest.approx(TAU * math.log(217.6), rel=1e-6)
    assert figure.slope == pytest.approx(slope, rel=1e-3)
    with pytest.raises(dataclasses.FrozenInstanceError):
        figure.t90 = 0.0


def test_last_exit_counts_not_the_first():
    figure = steps([20.0, 0.5, 3.0, 0.5, 0.2, 0.0])
    assert figure.peak == pytest.approx(20e-3)
    assert figure.t90 == pytest.approx(2.8 * NS - EDGE, rel=1e-12)
    assert figure.slope == pytest.approx(-NS / (2.5 * MV), rel=1e-12)


def test_t90_before_the_edge_is_negative():
    figure = steps([20.0, 0.5, 3.0, 0.5, 0.2, 0.0], edge_mid=5 * NS)
    assert figure.t90 == pytest.approx(-2.2 * NS, rel=1e-12)


def test_approach_from_below_gives_a_positive_slope():
    figure = steps([-20.0, -3.0, 0.0])
    assert figure.t90 == pytest.approx((1 + 2 / 3) * NS - EDGE, rel=1e-12)
    assert figure.slope == pytest.approx(NS / (3 * MV), rel=1e-12)


# DUE

@pytest.mark.parametrize("peak_mv, due", [(9.9, False), (10.1, True), (9.999, False), (10.001, True),
                                          (-9.999, False), (-10.001, True)])
def test_figure_is_due_from_10_mv(peak_mv, due):
    figure = steps([0.0, peak_mv, peak_mv / 20, 0.0])
    assert figure.band == 1e-3
    assert figure.peak == pytest.approx(peak_mv * MV, rel=1e-12)
    assert figure.due is due
    if due:
        assert figure.t90 == pytest.approx((1 + (abs(peak_mv) - 1) / (abs(peak_mv) * 0.95)) * NS - EDGE, rel=1e-9)
        assert figure.slope == pytest.approx(-math.copysign(NS / (0.95 * abs(peak_mv) * MV), peak_mv), rel=1e-9)
    else:
        assert figure.t90 is None
        assert figure.slope is None


@pytest.mark.parametrize("first, second, peak", [(30.0, -40.0, -40e-3), (-40.0, 30.0, -40e-3),
                                                 (40.0, -30.0, 40e-3), (-30.0, 40.0, 40e-3)])
def test_largest_departure_is_the_peak_in_either_order(first, second, peak):
    figure = steps([0.0, first, 0.0, second, 0.0, 0.0])
    assert figure.peak == pytest.approx(peak, rel=1e-12)
    assert figure.departure == pytest.approx(peak, rel=1e-12)


def test_peak_is_measured_from_the_final_value():
    figure = steps([200.0, 212.0, 205.0, 200.5], dc_before=200e-3, dc_after=200e-3)
    assert figure.peak == pytest.approx(212e-3, rel=1e-12)
    assert figure.departure == pytest.approx(12e-3, rel=1e-9)
    assert figure.due


@pytest.mark.parametrize("model, reference, miss", [
    (9.4, 10.5, True), (10.5, 9.4, True), (-9.4, 10.5, True), (10.5, -9.4, True),
    (9.6, 10.5, False), (10.5, 9.6, False),
    (9.499, 10.5, True), (10.5, 9.499, True), (9.501, 10.5, False), (10.5, 9.501, False),
    (9.4, 9.999, False), (9.4, 10.001, True), (10.001, 9.4, True),
    (10.5, 30.0, False), (30.0, 10.5, False), (0.2, 9.4, False), (9.4, 0.2, False),
])
def test_due_disagreement_is_a_miss_only_short_of_95_percent(model, reference, miss):
    assert waveform.due_disagreement(model * MV, reference * MV) is miss


@pytest.mark.parametrize("model, reference", [(float("nan"), 10e-3), (10e-3, float("inf")), (None, 10e-3)])
def test_due_disagreement_refuses_what_is_not_a_number(model, reference):
    with pytest.raises(WaveformError, match="due check: .* departure is .*, not a finite number"):
        waveform.due_disagreement(model, reference)


# UNSETTLED AND GARBLED WAVEFORMS

@pytest.mark.parametrize("values_mv", [[0.0, 50.0, 1.01], [0.0, 5.0, 1.01], [0.0, -5.0, -1.01], [0.0, 0.0, 1.01]])
def test_waveform_outside_its_band_at_the_end_fails(values_mv):
    with pytest.raises(WaveformError, match=f"^{re.escape(WHERE)}: ends [+-]1.01 mV from its final DC value 0 V "
                                            f"at 2e-09 s, outside its band of 1 mV"):
        steps(values_mv)


def test_last_sample_just_inside_the_band_settles():
    assert steps([0.0, 50.0, 0.99]).t90 == pytest.approx((1 + 49 / 49.01) * NS - EDGE, rel=1e-9)
    assert steps([0.0, 5.0, 0.99]).t90 is None


def test_due_net_that_never_leaves_its_band_fails():
    with pytest.raises(WaveformError, match=f"^{re.escape(WHERE)}: peak departure -20 mV is due, but the net never "
                                            f"leaves its band of 30 mV"):
        steps([280.0, 290.0, 300.0], dc_before=0.0, dc_after=0.3)


@pytest.mark.parametrize("times, values, words", [
    ([0, 1, 2], [0.0, float("nan"), 0.0], "value nan at sample 1 is not finite"),
    ([0, float("inf"), 2], [0.0, 0.0, 0.0], "time inf at sample 1 is not finite"),
    ([0, 2, 1], [0.0, 0.0, 0.0], "times do not increase at sample 2"),
    ([0, 1, 1], [0.0, 0.0, 0.0], "times do not increase at sample 2"),
    ([0], [0.0], "waveform needs at least 2 samples, it has 1"),
    ([], [], "waveform needs at least 2 samples, it has 0"),
    ([0, 1, 2], [0.0, 0.0], "3 times against 2 values"),
    ([[0, 1], [2, 3]], [[0.0, 0.0], [0.0, 0.0]], "times and values must be flat arrays, not of shapes \\(2, 2\\)"),
    ([0, 1], ["low", "high"], "waveform is not numeric"),
])
def test_garbled_samples_fail(times, values, words):
    with pytest.raises(WaveformError, match=f"^{re.escape(WHERE)}: {words}"):
        measure(times, values, 0.0, 0.0)


@pytest.mark.parametrize("name, value", [("dc_before", float("nan")), ("dc_after", float("inf")),
                                         ("edge_mid", None), ("dc_after", True)])
def test_garbled_levels_fail(name, value):
    given = {"dc_before": 0.0, "dc_after": 0.0, "edge_mid": EDGE} | {name: value}
    with pytest.raises(WaveformError, match=f"^{re.escape(WHERE)}: {name} is {re.escape(repr(value))}, "
                                            f"not a finite number"):
        waveform.measure([0.0, 1e-9], [0.0, 0.0], given["dc_before"], given["dc_after"], given["edge_mid"], WHERE)

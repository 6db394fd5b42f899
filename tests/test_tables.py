import math
import re
import resource
import time
import zlib
from collections import Counter
from pathlib import Path

import numpy as np
import pytest
from scipy.interpolate import NdBSpline

from stackleak import config, kernel, netlist, split, stack, tables
from stackleak.ngspice import SpiceError, read_raw, render, run_deck

CASES = Path(__file__).parent / "cases"
VT = tables.thermal_voltage(config.corner("tt_1p20V_27C"))

# small non-uniform axes whose corners all differ
DRAIN = np.array([-0.2, 0.0, 0.01, 0.05, 0.2, 0.6, 1.0, 1.2, 1.4])
GATE = np.array([-0.1, 0.0, 0.3, 0.6, 0.9, 1.2, 1.3])
AXES = (DRAIN, GATE, DRAIN.copy())


def cubic(values, coefficients):
    a, b, c, d = coefficients
    return a + b * values + c * values ** 2 + d * values ** 3


def dcubic(values, coefficients):
    _, b, c, d = coefficients
    return b + 2 * c * values + 3 * d * values ** 2


POLY = ((0.3, -1.1, 0.7, 0.45), (1.2, 0.4, -0.9, 0.25), (-0.5, 0.8, 0.35, -0.6))


def poly(vd, vg, vs):
    return cubic(vd, POLY[0]) * cubic(vg, POLY[1]) * cubic(vs, POLY[2])


def poly_gradient(vd, vg, vs):
    a, b, c = cubic(vd, POLY[0]), cubic(vg, POLY[1]), cubic(vs, POLY[2])
    return np.array([dcubic(vd, POLY[0]) * b * c, a * dcubic(vg, POLY[1]) * c, a * b * dcubic(vs, POLY[2])])


def mesh(axes):
    return np.meshgrid(*axes, indexing="ij")


# Off the grid in every axis, in the last interval of every axis, and on the last grid point
POINTS = [(0.33, 0.47, 0.81), (1.31, 1.27, 1.37), (-0.17, -0.05, 0.004), (1.4, 1.3, 1.4), (0.005, 1.25, 1.1)]


# AXES

def test_channel_axis_holds_97_points_and_both_rails():
    axis = tables.channel_axis(1.2)
    assert len(axis) == 97
    assert axis[0] == -0.6 and axis[-1] == 1.8
    assert 0.0 in axis and 1.2 in axis
    steps = np.round(np.diff(axis), 9)
    middle = (axis[:-1] >= 0.15) & (axis[1:] <= 1.05)
    fine = ((axis[:-1] >= 0.0) & (axis[1:] <= 0.15)) | ((axis[:-1] >= 1.05) & (axis[1:] <= 1.2))
    outer = (axis[1:] <= 0.0) | (axis[:-1] >= 1.2)
    assert np.all(steps[fine] == 0.01) and fine.sum() == 30
    assert np.all(steps[middle] == 0.05) and middle.sum() == 18
    assert np.all(steps[outer] == 0.025) and outer.sum() == 48
    assert fine.sum() + middle.sum() + outer.sum() == len(axis) - 1


def test_channel_axis_at_ss_keeps_steps_within_limits():
    axis = tables.channel_axis(1.08)
    assert 0.0 in axis and 1.08 in axis and axis[-1] == 1.68
    assert np.max(np.diff(axis)[(axis[:-1] >= 0.15) & (axis[1:] <= 0.93)]) <= 0.05 + 1e-12
    assert np.max(np.diff(axis)[(axis[1:] <= 0.15) & (axis[:-1] >= 0.0)]) <= 0.01 + 1e-12


def test_gate_axis_steps_50_mv_through_both_rails():
    axis = tables.gate_axis(1.2)
    assert len(axis) == 37 and axis[0] == -0.3 and axis[-1] == 1.5
    assert 0.0 in axis and 1.2 in axis
    assert np.allclose(np.diff(axis), 0.05)


def test_axis_needs_room_between_rail_bands():
    with pytest.raises(tables.TableError, match="VDD 0.3"):
        tables.channel_axis(0.3)


# SPLINES

def test_spline_reproduces_a_cubic_off_grid_and_in_the_last_interval():
    values = poly(*mesh(AXES))[..., None]
    corners = values[np.ix_([0, -1], [0, -1], [0, -1])].ravel()
    assert len(set(np.round(corners, 12))) == 8
    knots, coefs = tables.fit_splines(AXES, values)
    spline = tables.TensorSpline(AXES, knots, coefs, "synthetic")
    for point in POINTS:
        result = spline.evaluate(point)
        assert result[0, 0] == pytest.approx(poly(*point), rel=1e-12, abs=1e-12)
        assert np.allclose(result[1:, 0], poly_gradient(*point), rtol=1e-10, atol=1e-10)


def test_spline_error_on_smooth_data_is_bounded():
    def smooth(vd, vg, vs):
        return np.exp(0.7 * vd) * np.sin(1.3 * vg + 0.2) / (1 + vs ** 2)

    values = smooth(*mesh(AXES))[..., None]
    knots, coefs = tables.fit_splines(AXES, values)
    spline = tables.TensorSpline(AXES, knots, coefs, "synthetic")
    worst = max(abs(spline.evaluate(point)[0, 0] - smooth(*point)) for point in POINTS)
    assert worst < 2e-2


def test_fast_evaluator_matches_scipy():
    rng = np.random.default_rng(7)
    values = rng.normal(size=(len(DRAIN), len(GATE), len(DRAIN), 2))
    knots, coefs = tables.fit_splines(AXES, values)
    spline = tables.TensorSpline(AXES, knots, coefs, "synthetic")
    reference = NdBSpline(tuple(knots), coefs, 3)
    points = np.column_stack([rng.uniform(axis[0], axis[-1], 50) for axis in AXES])
    for point in points:
        result = spline.evaluate(point)
        assert np.allclose(result[0], reference(point), rtol=1e-12, atol=1e-12)
        for axis in range(3):
            nu = [0, 0, 0]
            nu[axis] = 1
            assert np.allclose(result[1 + axis], reference(point, nu=nu), rtol=1e-9, atol=1e-9)


def test_spline_reaches_grid_values():
    rng = np.random.default_rng(3)
    values = rng.normal(size=(len(DRAIN), len(GATE), len(DRAIN), 3))
    knots, coefs = tables.fit_splines(AXES, values)
    name, worst = tables.check_grid_fit(values, tables.evaluate_on_grid(AXES, knots, coefs), "abc", "synthetic")
    assert worst <= tables.SPLINE_TOLERANCE


@pytest.mark.parametrize("scale, fails", [(0.9e-12, False), (1.1e-12, True)])
def test_grid_fit_limit(scale, fails):
    values = np.ones((2, 2, 2, 1)) * 4.0
    rebuilt = values.copy()
    rebuilt[1, 0, 1, 0] += 4.0 * scale
    if fails:
        with pytest.raises(tables.TableError, match="spline of q misses"):
            tables.check_grid_fit(values, rebuilt, ["q"], "synthetic")
    else:
        assert tables.check_grid_fit(values, rebuilt, ["q"], "synthetic")[0] == "q"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_grid_fit_names_the_worst_quantity(order):
    values = np.ones((2, 2, 2, 2))
    rebuilt = values.copy()
    errors = (2e-13, 5e-13)
    rebuilt[0, 0, 0, order[0]] += errors[0]
    rebuilt[0, 0, 0, order[1]] += errors[1]
    name, worst = tables.check_grid_fit(values, rebuilt, ["a", "b"], "synthetic")
    assert name == "ab"[order[1]] and worst == pytest.approx(5e-13)


def test_grid_fit_fails_on_nan():
    values = np.ones((2, 2, 2, 1))
    rebuilt = values.copy()
    rebuilt[0, 1, 0, 0] = np.nan
    with pytest.raises(tables.TableError, match="spline of cjd"):
        tables.check_grid_fit(values, rebuilt, ["cjd"], "synthetic")


# SYNTHETIC DEVICE

BAND_AXES = (np.array(tables.BAND_OFFSETS), GATE, DRAIN)

# In the band alone, in the blend on both sides, next to the diagonal, and in the first and last
# source interval
BAND_POINTS = [(0.21, 0.47, 0.2), (0.6, 1.1, 0.6 + 2e-7), (0.33, 0.47, 0.41), (0.9, 0.7, 0.83),
               (1.3, 0.05, 1.399), (-0.19, 1.27, -0.1)]


def law_quotient(vd, vg, vs):
    # Flat across the diagonal, so the channel measured 1 uV off it gives the diagonal to 1e-12.
    vds = vd - vs
    return 2e-12 * np.exp(cubic(vg, (0.0, 9.0, 2.0, -1.5)) - 0.5 * vs + 1.5 * vds ** 2 - 0.4 * vds ** 3)


def law_channel(vd, vg, vs, polarity):
    return polarity * law_quotient(vd, vg, vs) * -np.expm1(-polarity * (vd - vs) / VT)


def law_parts(vd, vg, vs, polarity):
    """A device whose stored forms are cubic in each axis, so the table must reproduce it."""
    vds = vd - vs
    forms = [cubic(vg - vs, (1.0, 3.0 + k, 0.5, 0.2 * k)) + 0.1 * k * vd for k in range(1, len(tables.STORED) - 1)]
    # avalanche vanishes with zero slope at Vds = 0, as in PSP, where it changes side
    forms.append(cubic(vg, (2.0, 1.0, 0.0, 0.0)) * vds ** 2)
    stored = [scale * np.sinh(form) for scale, form in zip(tables.FORM_SCALES, forms)]
    side = polarity * vds >= 0
    avalanche = [np.where(side, stored[-1], 0.0), np.where(side, 0.0, stored[-1])]
    return np.stack([law_channel(vd, vg, vs, polarity)] + stored[:-1] + avalanche, axis=-1)


def law_diagonal(polarity):
    source, gate = np.meshgrid(DRAIN, GATE, indexing="ij")
    return law_channel(source + tables.DIAGONAL_OFFSET, gate, source, polarity)


def band_tilt(vds):
    return 0.02 + 0.1 * vds


def law_band(polarity, tilted=False):
    """The law at every band point; tilted multiplies its quotient by exp(band_tilt(Vds))."""
    offset, gate, source = mesh(BAND_AXES)
    channel = law_channel(source + offset, gate, source, polarity)
    return channel * np.exp(band_tilt(offset)) if tilted else channel


def synthetic_band(polarity, tilted=False):
    # The law holds past the drain axis, so the band goes without the clamp that fit_band applies there.
    forms = tables.band_forms(law_band(polarity, tilted), polarity, VT, AXES, "synthetic")
    knots, coefs = tables.fit_splines(BAND_AXES, forms[..., None])
    return BAND_AXES, knots, coefs


def law_caps(vd, vg, vs):
    """Capacitances cubic in each axis and apart from each other, all of them positive."""
    k = np.arange(len(tables.CAPS))
    vd, vg, vs = (np.asarray(value, dtype=float)[..., None] for value in (vd, vg, vs))
    return 1e-16 * (3.0 + 0.1 * k + (1 + 0.05 * k) * cubic(vd, (0.0, 0.4, -0.3, 0.1))
                    + (1 - 0.03 * k) * cubic(vg, (0.0, -0.5, 0.6, -0.2)) + 0.02 * k * cubic(vs, (0.0, 0.3, 0.2, -0.15)))


def law_band_charge():
    offset, gate, source = mesh(tables.band_axes(AXES, 1.2))
    return tables.charge_matrix(law_caps(source + offset, gate, source))


def synthetic_table(polarity, band=True, tilted=False):
    parts = law_parts(*mesh(AXES), polarity)
    knots, coefs, _, _ = tables.fit_table(parts, law_diagonal(polarity), AXES, polarity, VT, "synthetic")
    sub_axes = [axis[index] for axis, index in zip(AXES, tables.charge_axes(AXES))]
    charge, charge_band, _ = tables.fit_charge(tables.charge_matrix(law_caps(*mesh(sub_axes))), law_band_charge(), AXES,
                                               tables.band_axes(AXES, 1.2)[2], "synthetic")
    return tables.DeviceTable("synthetic", "tt", polarity, VT, AXES, knots, coefs, charge,
                              synthetic_band(polarity, tilted) if band else None, charge_band)


@pytest.mark.parametrize("polarity", [1, -1])
def test_table_reproduces_the_law_off_grid(polarity):
    table = synthetic_table(polarity)
    for point in POINTS + BAND_POINTS:
        expected = law_parts(*point, polarity)
        current, _ = table.currents(*point)
        shunt = tables.CHANNEL_SHUNT * (point[0] - point[2]) * tables.SHUNT_SIGN
        assert np.allclose(current, tables.COMBINE @ expected + shunt, rtol=1e-9, atol=1e-27), point
        parts = table.parts(*point)
        assert parts["channel"] == pytest.approx(expected[0] + shunt[0], rel=1e-9)
        assert parts["igs"] == pytest.approx(expected[1] + expected[3], rel=1e-9)


@pytest.mark.parametrize("polarity", [1, -1])
def test_mechanisms_add_up_to_the_terminal_currents(polarity):
    table = synthetic_table(polarity)
    for point in POINTS + BAND_POINTS:
        parts = table.parts(*point)
        rebuilt = dict.fromkeys(tables.TERMINALS, 0.0)
        for name, (start, end, _) in split.BRANCHES.items():
            rebuilt[start] += parts[name]
            rebuilt[end] -= parts[name]
        current, _ = table.currents(*point)
        scale = sum(abs(value) for value in parts.values())
        assert np.allclose([rebuilt[name] for name in tables.TERMINALS], current, rtol=0, atol=1e-12 * scale)


def check_jacobian(table, points, step, rtol, atol):
    for point in points:
        _, jac = table.currents(*point)
        for axis in range(3):
            high, low = list(point), list(point)
            high[axis] += step
            low[axis] -= step
            slope = (table.currents(*high)[0] - table.currents(*low)[0]) / (2 * step)
            assert np.allclose(jac[:, axis], slope, rtol=rtol, atol=atol), (point, axis)


@pytest.mark.parametrize("polarity", [1, -1])
def test_jacobian_matches_finite_differences(polarity):
    check_jacobian(synthetic_table(polarity), [(0.33, 0.47, 0.81), (1.2, 0.05, 0.0)] + BAND_POINTS,
                   step=1e-6, rtol=1e-5, atol=1e-20)


@pytest.mark.parametrize("polarity", [1, -1])
def test_band_blends_into_the_grid_over_the_window(polarity):
    # A band apart from the grid spline, so that the weight and its slope both show.
    table = synthetic_table(polarity, tilted=True)
    for point in POINTS + BAND_POINTS:
        vds = point[0] - point[2]
        weight, _ = tables.band_window(vds)
        expected = law_channel(*point, polarity) * np.exp(weight * band_tilt(vds))
        assert table.part_values(*point)[0] == pytest.approx(expected, rel=1e-9, abs=1e-30), point
        assert table.part_values(*point, band=False)[0] == pytest.approx(law_channel(*point, polarity), rel=1e-9,
                                                                          abs=1e-30), point
    check_jacobian(table, BAND_POINTS, step=1e-6, rtol=1e-5, atol=1e-20)


@pytest.mark.parametrize("polarity", [1, -1])
def test_diagonal_takes_the_channel_measured_next_to_it(polarity):
    grid = mesh(AXES)
    parts = law_parts(*grid, polarity)
    # scaled off the law, so that a diagonal taken from the neighbours would show
    scale = np.linspace(1.01, 1.2, len(DRAIN))[:, None]
    form = tables.channel_form(parts[..., 0], law_diagonal(polarity) * scale, AXES, polarity, VT, "synthetic")
    source, gate = np.meshgrid(DRAIN, GATE, indexing="ij")
    measured = np.log(law_quotient(source + tables.DIAGONAL_OFFSET, gate, source) * scale)
    on = np.arange(len(DRAIN))
    assert np.allclose(form[on, :, on], measured, rtol=0, atol=1e-9)
    off = grid[0] != grid[2]
    assert np.allclose(form[off], np.log(law_quotient(*grid))[off], rtol=0, atol=1e-12)


def test_channel_against_vds_fails():
    grid = mesh(AXES)
    channel = law_parts(*grid, 1)[..., 0]
    channel[5, 2, 3] *= -1
    with pytest.raises(tables.TableError, match="Vd 0.6 V, Vg 0.3 V, Vs 0.05 V"):
        tables.channel_form(channel, law_diagonal(1), AXES, 1, VT, "synthetic")


def test_bad_measured_diagonal_fails():
    channel = law_parts(*mesh(AXES), -1)[..., 0]
    diagonal = law_diagonal(-1)
    against = diagonal.copy()
    against[3, 2] *= -1
    with pytest.raises(tables.TableError, match="next to the diagonal at Vs 0.05 V, Vg 0.3 V flows against Vds"):
        tables.channel_form(channel, against, AXES, -1, VT, "synthetic")
    with pytest.raises(tables.TableError, match="measured diagonal has shape \\(7, 9\\), expected \\(9, 7\\)"):
        tables.channel_form(channel, diagonal.T, AXES, -1, VT, "synthetic")
    shifted = (DRAIN, GATE, DRAIN + 0.01)
    with pytest.raises(tables.TableError, match="needs equal drain and source axes"):
        tables.channel_form(law_parts(*mesh(shifted), -1)[..., 0], diagonal, shifted, -1, VT, "synthetic")


# DIAGONAL BAND

# |Vds|, weight and d(weight)/d|Vds| on both knees of the window, midway and past its edge
WINDOW = [
    (0.0, 1.0, 0.0),
    (tables.BAND_FULL, 1.0, 0.0),
    (tables.BAND_FULL + 1e-6, 1 - 1.87496875e-9, -3.74990625e-3),
    (0.08, 0.5, -37.5),
    (tables.BAND_EDGE - 1e-6, 1.87496875e-9, -3.74990625e-3),
    (tables.BAND_EDGE, 0.0, 0.0),
    (0.15, 0.0, 0.0),
]


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("size, weight, slope", WINDOW,
                         ids=["zero", "full", "past_full", "midway", "short_of_edge", "edge", "past_edge"])
def test_band_window_steps_smoothly_from_full_to_edge(size, weight, slope, sign):
    found, found_slope = tables.band_window(sign * size)
    assert found == pytest.approx(weight, rel=0, abs=1e-14)
    assert found_slope == pytest.approx(sign * slope, rel=1e-6, abs=1e-15)
    # Central differences across a knee see the curvature only, about 1e-5 per volt at this step.
    step = 1e-8
    difference = (tables.band_window(sign * size + step)[0] - tables.band_window(sign * size - step)[0]) / (2 * step)
    assert found_slope == pytest.approx(difference, rel=1e-5, abs=1e-4)


BAND_LAW = ((1.0, 3.0, -20.0, 150.0), (1.2, 0.4, -0.9, 0.25), (0.8, 0.3, 0.35, -0.3))

# Off the grid in every axis, in the first and last interval of each, and between the offsets next
# to the diagonal
BAND_SPLINE_POINTS = [(0.0123, 0.47, 0.81), (-0.0456, 1.27, 1.37), (0.093, -0.05, -0.13), (-0.091, 0.9, 0.3),
                      (3e-4, 0.61, 0.03), (-1e-4, 0.33, 1.1)]


def band_law(offset, vg, vs):
    return -3.0 + cubic(offset, BAND_LAW[0]) * cubic(vg, BAND_LAW[1]) * cubic(vs, BAND_LAW[2])


def band_law_gradient(offset, vg, vs):
    a, b, c = cubic(offset, BAND_LAW[0]), cubic(vg, BAND_LAW[1]), cubic(vs, BAND_LAW[2])
    return np.array([dcubic(offset, BAND_LAW[0]) * b * c, a * dcubic(vg, BAND_LAW[1]) * c,
                     a * b * dcubic(vs, BAND_LAW[2])])


@pytest.mark.parametrize("polarity", [1, -1])
def test_band_spline_reproduces_a_cubic_off_the_grid(polarity):
    offset, gate, source = mesh(BAND_AXES)
    law = band_law(offset, gate, source)
    channel = polarity * np.exp(law) * -np.expm1(-polarity * offset / VT)
    assert len(set(np.round(law[np.ix_([0, -1], [0, -1], [0, -1])].ravel(), 12))) == 8

    knots, coefs, forms = tables.fit_band(channel, BAND_AXES, polarity, VT, "synthetic")
    assert np.allclose(forms, law, rtol=0, atol=1e-12)
    spline = tables.TensorSpline(BAND_AXES, knots, coefs, "synthetic band")
    for point in BAND_SPLINE_POINTS:
        result = spline.evaluate(point)[:, 0]
        assert result[0] == pytest.approx(band_law(*point), rel=1e-10, abs=1e-10), point
        assert np.allclose(result[1:], band_law_gradient(*point), rtol=1e-8, atol=1e-8), point


def test_channel_against_vds_in_the_band_fails():
    channel = law_band(-1)
    channel[tables.BAND_OFFSETS.index(-0.04), 4, 6] *= -1
    with pytest.raises(tables.TableError, match="at Vs 1 V, Vg 0.9 V and Vds -0.04 V flows against Vds"):
        tables.band_forms(channel, -1, VT, AXES, "synthetic")


def test_capacitance_reproduces_the_law_off_grid():
    table = synthetic_table(1)
    # 0.01 V is closer than the charge spacing to 0 V, so the drain and source sub-axes drop it.
    assert 0.01 not in table.charge_spline.axes[0] and 0.01 not in table.charge_spline.axes[2]
    matrices = tables.charge_matrix(law_caps(*mesh(AXES)))
    corners = matrices[np.ix_([0, -1], [0, -1], [0, -1])].reshape(8, 9)
    assert all(len(set(np.round(corners[:, entry] * 1e16, 12))) == 8 for entry in range(9))
    # the band points sit off the charge band's grid in offset, gate and source, one in its last interval
    for point in POINTS + BAND_POINTS:
        expected = tables.charge_matrix(law_caps(*point)).reshape(3, 3)
        # the stored charge coefficients keep CHARGE_BITS of mantissa
        assert np.allclose(table.capacitance(*point), expected, rtol=2.0 ** -tables.CHARGE_BITS, atol=1e-30), point
    bare = tables.DeviceTable("synthetic", "tt", 1, VT, AXES, table.current_spline.knots, table.current_spline.coefs)
    with pytest.raises(tables.TableError, match="holds no charge matrix"):
        bare.capacitance(*POINTS[0])


@pytest.mark.parametrize("point, terminal, net", [
    ((1.4 + 1e-9, 0.5, 0.5), "drain", "net2"),
    ((-0.2 - 1e-9, 0.5, 0.5), "drain", "net2"),
    ((0.5, 1.3 + 1e-9, 0.5), "gate", "B"),
    ((0.5, -0.1 - 1e-9, 0.5), "gate", "B"),
    ((0.5, 0.5, 1.4 + 1e-9), "source", "net3"),
    ((0.5, 0.5, float("nan")), "source", "net3"),
])
def test_query_outside_an_axis_names_device_net_and_voltage(point, terminal, net):
    table = synthetic_table(1)
    with pytest.raises(tables.TableRangeError) as info:
        table.currents(*point, device="XN1 of sg13g2_nand3_1", nets=("net2", "B", "net3"))
    message = str(info.value)
    assert "XN1 of sg13g2_nand3_1" in message and f"{terminal} net {net}" in message
    assert f"{point[('drain', 'gate', 'source').index(terminal)]:.6g} V" in message


def test_query_on_the_axis_ends_passes():
    table = synthetic_table(1)
    table.currents(1.4, 1.3, -0.2, device="XN1", nets=("a", "b", "c"))
    table.currents(-0.2, -0.1, 1.4, device="XN1", nets=("a", "b", "c"))


# FRAME

def psp_grid(sdint):
    """PSP values on a 1x1x2 grid: the first point in PSP's frame as is, the second swapped."""
    grid = {name: np.array([[[1.0 + k, 2.0 + k]]]) for k, name in enumerate(tables.PSP_VALUES)}
    grid["sdint"] = np.array([[[1.0, sdint]]])
    for name in tables.SOURCES:
        grid[name] = np.zeros((1, 1, 2))
    return grid


@pytest.mark.parametrize("polarity", [1, -1])
def test_swapped_points_go_back_to_their_terminals(polarity):
    grid = psp_grid(-1.0)
    parts, _, psp = tables.real_frame(grid, polarity, "synthetic")
    caps = tables.real_caps(grid, grid["sdint"] < 0)
    part = dict(zip(tables.PARTS, np.moveaxis(parts, -1, 0)))
    cap = dict(zip(tables.CAPS, np.moveaxis(caps, -1, 0)))
    assert part["channel"][0, 0].tolist() == [polarity * grid["ids"][0, 0, 0], -polarity * grid["ids"][0, 0, 1]]
    assert part["ijd"][0, 0].tolist() == [polarity * grid["ijd"][0, 0, 0], polarity * grid["ijs"][0, 0, 1]]
    assert part["igcs"][0, 0].tolist() == [polarity * grid["igcs"][0, 0, 0], polarity * grid["igcd"][0, 0, 1]]
    assert part["igidl"][0, 0].tolist() == [polarity * grid["igidl"][0, 0, 0], polarity * grid["igisl"][0, 0, 1]]
    assert part["iavld"][0, 0].tolist() == [polarity * grid["iavl"][0, 0, 0], 0.0]
    assert part["iavls"][0, 0].tolist() == [0.0, polarity * grid["iavl"][0, 0, 1]]
    assert part["igovd"][0, 0, 1] == polarity * (grid["igs"][0, 0, 1] - grid["igcs"][0, 0, 1])
    assert cap["cjd"][0, 0].tolist() == [grid["cjd"][0, 0, 0], grid["cjs"][0, 0, 1]]
    assert cap["cds"][0, 0].tolist() == [grid["cds"][0, 0, 0], grid["csd"][0, 0, 1]]
    assert cap["cgg"][0, 0].tolist() == grid["cgg"][0, 0].tolist()
    assert psp[0, 0, :, 0].tolist() == [polarity * grid["ide"][0, 0, 0], polarity * grid["ise"][0, 0, 1]]
    assert psp[0, 0, :, 2].tolist() == [polarity * grid["ise"][0, 0, 0], polarity * grid["ide"][0, 0, 1]]


def test_sdint_other_than_one_fails():
    with pytest.raises(tables.TableError, match="sdint is 0 at grid point \\(0, 0, 1\\)"):
        tables.real_frame(psp_grid(0.0), 1, "synthetic")


# REBUILD CHECK

AXES_2 = (np.array([0.0, 0.5]), np.array([0.0, 1.2]), np.array([0.0, 0.5]))


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_rebuild_limit(factor, fails):
    measured = np.full((2, 2, 2, 4), 1e-9)
    rebuilt = measured.copy()
    rebuilt[1, 1, 0, 2] += factor * (tables.REBUILD_RTOL * 1e-9 + tables.REBUILD_ATOL)
    if fails:
        with pytest.raises(tables.TableError, match="source current at Vd 0.5 V, Vg 1.2 V, Vs 0 V"):
            tables.check_rebuild(measured, rebuilt, AXES_2, "synthetic")
    else:
        assert tables.check_rebuild(measured, rebuilt, AXES_2, "synthetic")["ratio"] < 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_rebuild_reports_the_worst_point(order):
    measured = np.zeros((2, 2, 2, 4))
    rebuilt = measured.copy()
    errors = (1e-16, 3e-16)
    spots = ((0, 0, 0, 1), (1, 1, 1, 3))
    rebuilt[spots[order[0]]] = errors[0]
    rebuilt[spots[order[1]]] = errors[1]
    worst = tables.check_rebuild(measured, rebuilt, AXES_2, "synthetic")
    assert worst["error"] == 3e-16
    assert worst["where"].startswith(("gate", "body")[order[1]])


def test_rebuild_of_nan_fails():
    measured = np.zeros((2, 2, 2, 4))
    rebuilt = measured.copy()
    rebuilt[0, 0, 0, 0] = np.nan
    with pytest.raises(tables.TableError, match="not finite"):
        tables.check_rebuild(measured, rebuilt, AXES_2, "synthetic")


# THREADS AND FINITE ARRAYS

@pytest.mark.parametrize("cpu, wall, fails", [(1.1, 1.0, False), (1.1001, 1.0, True), (0.0, 0.0, True)])
def test_thread_ratio_limit(cpu, wall, fails):
    if fails:
        with pytest.raises(tables.TableError, match="more than one thread"):
            tables.check_threads(cpu, wall, "sweep")
    else:
        tables.check_threads(cpu, wall, "sweep")


def test_stored_arrays_must_be_finite():
    coefs = np.ones((2, 2, 2, len(tables.STORED)))
    tables.check_finite({"coefs": coefs}, "table x")
    coefs[1, 0, 1, tables.STORED.index("ijd")] = np.inf
    with pytest.raises(tables.TableError, match="table x: stored array coefs is not finite for ijd"):
        tables.check_finite({"drain_axis": np.ones(3), "coefs": coefs}, "table x")
    with pytest.raises(tables.TableError, match="stored array vt is not finite"):
        tables.check_finite({"vt": np.array(np.nan)}, "table x")


# PACKING

@pytest.mark.parametrize("bits", [44, 23])
def test_rounding_keeps_the_nearest_mantissa(bits):
    values = np.array([1.0 + 2.0 ** -bits * 0.49, 1.0 + 2.0 ** -bits * 0.51, -3.0 - 2.0 ** (1 - bits) * 0.51,
                       2.0 - 2.0 ** -(bits + 2), 0.0, -0.0, np.inf, 5e-324])
    rounded = tables.round_mantissa(values, bits)
    assert rounded[0] == 1.0 and rounded[1] == 1.0 + 2.0 ** -bits
    assert rounded[2] == -3.0 - 2.0 ** (1 - bits)
    assert rounded[3] == 2.0                      # carries into the exponent
    assert rounded[4] == 0.0 and np.signbit(rounded[5]) and rounded[6] == np.inf
    words = rounded.view(np.uint64)[:4]
    assert np.all(words & np.uint64((1 << (52 - bits)) - 1) == 0)
    assert np.array_equal(tables.round_mantissa(rounded, bits), rounded)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_quantizing_keeps_large_coefficients_and_bounds_small_ones(order):
    junction = np.array([-3.65393015333488, 0.1 + 1e-17, 3e-17, 1 / 64 + 2.0 ** -52])
    gate = np.array([-4.2e-6 - 1.3e-18, 1.8e-11, 0.0, 3e-22])
    coefs = np.stack([junction, gate][order[0]:order[0] + 1] + [junction, gate][order[1]:order[1] + 1], axis=-1)
    stored = tables.quantize(coefs, tables.CURRENT_BITS)
    steps = {id(junction): 2.0 ** (2 - tables.CURRENT_BITS), id(gate): 2.0 ** (-17 - tables.CURRENT_BITS)}
    for column, values in enumerate([[junction, gate][k] for k in order]):
        step = steps[id(values)]
        assert np.all(np.abs(stored[:, column] - values) <= step / 2)
        assert np.all(np.round(stored[:, column] / step) == stored[:, column] / step)
    assert stored[0, order.index(0)] == junction[0] and stored[3, order.index(0)] == junction[3]
    assert np.array_equal(tables.quantize(stored, tables.CURRENT_BITS), stored)
    # a junction form of scale 3e-11 A moves by about a twentieth of the point check's floor at most
    assert 3e-11 * steps[id(junction)] / 2 <= 0.06 * tables.POINT_ATOL


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_junction_forms_round_no_coarser_than_their_step(order):
    junction = np.array([11.7, -10.3, 0.1 + 3e-19, 2e-19])
    channel = np.array([-105.46492769138845, -6.99, -30.1, -7.5])
    columns = [junction, channel]
    coefs = np.stack([columns[k] for k in order], axis=-1)
    steps = np.array([tables.JUNCTION_STEP if k == 0 else np.inf for k in order])
    stored = tables.quantize(coefs, tables.CURRENT_BITS, steps)
    junction_column, channel_column = order.index(0), order.index(1)
    assert np.all(np.abs(stored[:, junction_column] - junction) <= tables.JUNCTION_STEP / 2)
    assert stored[3, junction_column] == 0.0 and stored[2, junction_column] == round(junction[2] / tables.JUNCTION_STEP) \
        * tables.JUNCTION_STEP
    # a coarser quantity keeps its own step, 2^(7 - 60) for a largest magnitude of 105
    assert np.all(np.abs(stored[:, channel_column] - channel) <= 2.0 ** (7 - tables.CURRENT_BITS) / 2)
    assert np.array_equal(tables.quantize(stored, tables.CURRENT_BITS, steps), stored)
    names = dict(zip(tables.STORED, tables.current_steps()))
    assert names["ijs"] == names["ijd"] == tables.JUNCTION_STEP and names["igb"] == np.inf
    # two junctions on the body move it by a fortieth of the point check's floor at most
    assert 2 * 3e-11 * tables.JUNCTION_STEP / 2 <= 0.03 * tables.POINT_ATOL


def test_rounding_outside_the_mantissa_fails():
    with pytest.raises(tables.TableError, match="1 to 52 mantissa bits, not 53"):
        tables.round_mantissa(np.ones(3), 53)
    assert np.array_equal(tables.round_mantissa(np.array([0.1, 1 / 3]), 52), np.array([0.1, 1 / 3]))


def test_pack_is_exact_for_every_bit_pattern():
    rng = np.random.default_rng(17)
    values = rng.normal(size=(3, 4, 5, 2)) * 10.0 ** rng.integers(-300, 300, size=(3, 4, 5, 2))
    special = [0.0, -0.0, np.inf, -np.inf, 5e-324, -2.2250738585072014e-308, np.finfo(float).max]
    values.flat[:len(special)] = special
    words = values.view(np.uint64)
    words.flat[len(special)] = 0x7FF8DEADBEEF0001          # NaN with a payload
    strided = np.asfortranarray(values)[:, :, ::-1]
    for array in (values, strided, values.astype(">f8")):
        back = tables.unpack(tables.pack(array), array.shape, "synthetic")
        assert back.dtype == np.float64 and back.shape == array.shape
        assert np.array_equal(back.view(np.uint64), np.ascontiguousarray(array, dtype="<f8").view("<u8"))


def test_coefficients_come_back_in_their_layout():
    coefs = np.random.default_rng(19).normal(size=(4, 3, 5, len(tables.PARTS)))
    back = tables.unpack_coefs(tables.pack_coefs(coefs), coefs.shape, "synthetic")
    assert back.flags.c_contiguous and np.array_equal(back, coefs)


def test_garbled_or_short_pack_fails():
    packed = tables.pack(np.arange(60.0).reshape(3, 4, 5))
    with pytest.raises(tables.TableError, match="table x: packed coefficients cannot be read"):
        tables.unpack(packed[:-9], (3, 4, 5), "table x")
    flipped = packed.copy()
    flipped[len(flipped) // 2] ^= 0x10
    with pytest.raises(tables.TableError, match="table x: packed coefficients"):
        tables.unpack(flipped, (3, 4, 5), "table x")
    with pytest.raises(tables.TableError, match="hold 480 bytes, expected 488 for shape \\(61,\\)"):
        tables.unpack(packed, (61,), "table x")


# SAMPLE CHECK

def sample_of(table, polarity):
    """Sample indices of the small axes and the law's raw parts there."""
    index = tables.sample_index((len(DRAIN), len(GATE), len(DRAIN)))
    grid = law_parts(*mesh(AXES), polarity)
    return index, grid[tuple(index.T)]


def test_sample_holds_the_corners_and_a_fixed_draw():
    index = tables.sample_index((145, 37, 145))
    assert index.shape == (512, 3)
    assert {(0, 0, 0), (144, 36, 144), (0, 36, 144), (144, 0, 0)} <= set(map(tuple, index.tolist()))
    assert np.array_equal(index, tables.sample_index((145, 37, 145)))
    assert np.all(index >= 0) and np.all(index < [145, 37, 145])


POINTS_3 = np.array([[0.2, 0.3, 0.05], [1.0, 0.6, 1.2], [0.01, 1.3, 0.6]])


@pytest.mark.parametrize("factor, fails", [(0.9, False), (1.1, True)])
def test_point_check_part_limit(factor, fails):
    raw = np.full((3, len(tables.PARTS)), 1e-12)
    ours = raw.copy()
    column = tables.PARTS.index("igcd")
    ours[1, column] += factor * (tables.POINT_RTOL * (1e-12 + tables.FEMTOAMP) + tables.POINT_ATOL)
    if fails:
        with pytest.raises(tables.TableError, match="synthetic: igcd at Vd 1 V, Vg 0.6 V, Vs 1.2 V is"):
            tables.check_points(ours, raw, POINTS_3, "synthetic")
    else:
        assert tables.check_points(ours, raw, POINTS_3, "synthetic") == pytest.approx(factor, rel=1e-6)


@pytest.mark.parametrize("factor, fails", [(0.9, False), (1.1, True)])
def test_point_check_terminal_limit(factor, fails):
    # With every part at zero, a part may be off by its asinh floor, but its terminal may not.
    raw = np.zeros((3, len(tables.PARTS)))
    ours = raw.copy()
    ours[2, tables.PARTS.index("igb")] = factor * tables.POINT_ATOL
    if fails:
        with pytest.raises(tables.TableError, match="synthetic: (gate|body) current at Vd 0.01 V, Vg 1.3 V, Vs 0.6 V"):
            tables.check_points(ours, raw, POINTS_3, "synthetic")
    else:
        assert tables.check_points(ours, raw, POINTS_3, "synthetic") < 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_check_names_the_worst(order):
    raw = np.full((3, len(tables.PARTS)), 1e-12)
    ours = raw.copy()
    # two parts of the same asinh scale, so the larger error is the worse one
    names = ("igcs", "igisl")
    errors = (3e-20, 5e-20)
    ours[0, tables.PARTS.index(names[order[0]])] += errors[0]
    ours[2, tables.PARTS.index(names[order[1]])] += errors[1]
    with pytest.raises(tables.TableError, match=f"{names[order[1]]} at Vd 0.01 V"):
        tables.check_points(ours, raw, POINTS_3, "synthetic")


def test_point_check_fails_on_nan():
    raw = np.full((3, len(tables.PARTS)), 1e-12)
    ours = raw.copy()
    ours[0, 0] = np.nan
    with pytest.raises(tables.TableError, match="channel at Vd 0.2 V"):
        tables.check_points(ours, raw, POINTS_3, "synthetic")


def test_sample_check_passes_on_the_sweep():
    table = synthetic_table(-1)
    index, parts = sample_of(table, -1)
    assert tables.check_sample(table, index, parts, "synthetic") < 1e-2


@pytest.mark.parametrize("polarity", [1, -1])
def test_grid_check_passes_on_the_sweep_and_fails_on_a_swap(polarity):
    parts = law_parts(*mesh(AXES), polarity)
    _, _, _, on_grid = tables.fit_table(parts, law_diagonal(polarity), AXES, polarity, VT, "synthetic")
    assert tables.check_grid(on_grid, AXES, parts, polarity, VT, "synthetic") < 1e-2
    swapped = parts.copy()
    swapped[..., [tables.PARTS.index("igcs"), tables.PARTS.index("igcd")]] = \
        parts[..., [tables.PARTS.index("igcd"), tables.PARTS.index("igcs")]]
    with pytest.raises(tables.TableError, match="synthetic: igc[sd] at Vd"):
        tables.check_grid(on_grid, AXES, swapped, polarity, VT, "synthetic")


@pytest.mark.parametrize("first, second", [("ijs", "ijd"), ("igidl", "iavld")])
def test_sample_check_fails_on_swapped_parts(first, second):
    # igidl and iavld have equal terminal rows, so only the part check tells them apart
    table = synthetic_table(-1)
    index, parts = sample_of(table, -1)
    order = list(range(len(tables.PARTS)))
    a, b = tables.PARTS.index(first), tables.PARTS.index(second)
    order[a], order[b] = b, a
    with pytest.raises(tables.TableError, match=f"synthetic: ({first}|{second}) at Vd"):
        tables.check_sample(table, index, parts[:, order], "synthetic")


@pytest.mark.parametrize("factor, fails", [(0.99, False), (1.01, True)])
def test_charge_check_limit(factor, fails):
    matrix = np.full((2, 2, 2, 9), -2e-16)
    rebuilt = matrix.copy()
    rebuilt[1, 0, 1, tables.CHARGE_ENTRIES.index("gs")] += factor * tables.CHARGE_TOLERANCE * 2e-16
    if fails:
        with pytest.raises(tables.TableError, match="synthetic: charge entry dgs at Vd 0.5 V, Vg 0 V, Vs 0.5 V"):
            tables.check_charge(matrix, rebuilt, AXES_2, "synthetic")
    else:
        assert tables.check_charge(matrix, rebuilt, AXES_2, "synthetic") == pytest.approx(factor * 5e-3, rel=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_charge_check_returns_the_worst_entry(order):
    matrix = np.full((2, 2, 2, 9), 1e-16)
    rebuilt = matrix.copy()
    errors = (1e-19, 3e-19)
    spots = ((0, 0, 0, 2), (1, 1, 0, 7))
    rebuilt[spots[order[0]]] += errors[0]
    rebuilt[spots[order[1]]] += errors[1]
    assert tables.check_charge(matrix, rebuilt, AXES_2, "synthetic") == pytest.approx(3e-3, rel=1e-9)
    rebuilt[0, 1, 1, 4] = np.nan
    with pytest.raises(tables.TableError, match="charge matrix is not finite"):
        tables.check_charge(matrix, rebuilt, AXES_2, "synthetic")


@pytest.mark.parametrize("factor, fails", [(0.9, False), (1.1, True)])
def test_band_sample_check_limit(factor, fails):
    table = synthetic_table(1)
    forms = tables.band_forms(law_band(1), 1, VT, AXES, "synthetic")
    index = tables.band_sample_index(forms.shape)
    sample = forms[tuple(index.T)]
    sample[5] += factor * tables.POINT_RTOL
    offset, gate, source = (BAND_AXES[axis][i] for axis, i in enumerate(index[5]))
    if fails:
        with pytest.raises(tables.TableError, match=f"band channel form at Vds {offset:g} V, Vg {gate:g} V, "
                                                    f"Vs {source:g} V"):
            tables.check_band_sample(table, index, sample, "synthetic")
    else:
        assert tables.check_band_sample(table, index, sample, "synthetic") <= tables.POINT_RTOL


# DECK

def nand3_types():
    cell = netlist.read_cell("sg13g2_nand3_1")
    return {dtype.polarity: dtype for dtype in cell.device_types()}


def pwl_points(line):
    """Control node and (index, voltage) pairs of every pwl() on a deck line."""
    found = []
    for node, pairs in re.findall(r"pwl\(v\((\w+)\), ([^)]*)\)", line):
        values = [float(value) for value in pairs.split(",")]
        found.append((node, values[0::2], values[1::2]))
    return found


def session_files():
    corner = config.corner("tt_1p20V_27C")
    axes = tables.corner_axes(corner)
    files = tables.render_sweep(nand3_types()[1], corner, axes)
    assert list(files) == ["deck.sp", tables.BAND_CIRCUIT, tables.DIAGONAL_CIRCUIT, tables.CHARGE_CIRCUIT]
    for text in files.values():
        lines = text.splitlines()
        assert lines[0].startswith("* stackleak device sweep")
        assert ".options gmin=1e-15 abstol=5e-16 reltol=1e-7 vntol=1e-10" in lines
        assert lines[-1] == ".end" and sum(line.startswith("XD d g s b sg13_lv_nmos ") for line in lines) == 1
        assert "@" not in text.replace("@n.xd.nsg13_lv_nmos[", "")
    return axes, files


def drain_line(text):
    (line,) = [line for line in text.splitlines() if line.startswith("bd dd 0 v=")]
    return line


def source_line(text):
    (line,) = [line for line in text.splitlines() if line.startswith("bs ss 0 v=")]
    return line


def test_one_session_sweeps_grid_band_diagonal_and_charge_in_turn():
    axes, files = session_files()
    lines = files["deck.sp"].splitlines()
    sweeps = [k for k, line in enumerate(lines) if line.startswith("dc ")]
    assert len(sweeps) == 4 * 37
    assert lines.index("set num_threads=1") < sweeps[0]
    loads = [lines.index(f"source {name}") for name in (tables.BAND_CIRCUIT, tables.DIAGONAL_CIRCUIT,
                                                         tables.CHARGE_CIRCUIT)]
    assert [sum(k < load for k in sweeps) for load in loads] == [37, 74, 111]
    steps = [k for k, line in enumerate(lines) if line.startswith("alter vgate dc = ")]
    assert [float(lines[k].split("=")[1]) for k in steps] == 4 * list(axes[1])
    last, offsets = len(axes[0]) - 1, len(tables.BAND_OFFSETS) - 1
    charge_last = len(tables.charge_axes(axes)[0]) - 1
    band_last = len(tables.band_axes(axes, 1.2)[2]) - 1
    assert (last, offsets, charge_last, band_last) == (96, 34, 48, 60)
    for index, k in enumerate(steps):
        sweep, name = [(f"dc vxd 0 {last} 1 vxs 0 {last} 1", tables.raw_name),
                       (f"dc vxs 0 {band_last} 1 vxd 0 {offsets} 1", tables.band_name),
                       (f"dc vxs 0 {last} 1", tables.diagonal_name),
                       (f"dc vxd 0 {charge_last} 1 vxs 0 {charge_last} 1", tables.charge_name)][index // 37]
        assert lines[k + 1:k + 4] == [sweep, f"write {name(index % 37)}", "destroy all"]
    saves = [line for line in lines if line.startswith("save ")]
    assert len(saves) == 4 and lines.count("delete all") == 3
    assert "[cgg]" not in saves[0] and "[ids]" in saves[0] and "i(vd)" in saves[0] and "[ide]" in saves[0]
    assert "[cgg]" in saves[1] and "[ids]" in saves[1] and "i(vd)" not in saves[1]
    assert "[cgg]" not in saves[2] and "[ids]" in saves[2]
    assert "[cgg]" in saves[3] and "[ids]" not in saves[3] and "[cbb]" not in saves[3]
    assert tables.session_outputs(axes) == [name(k) for name in (tables.raw_name, tables.band_name,
                                                                 tables.diagonal_name, tables.charge_name)
                                            for k in range(37)]


def test_each_circuit_maps_its_own_points():
    axes, files = session_files()
    assert pwl_points(drain_line(files["deck.sp"])) == [("xd", list(range(97)), list(axes[0]))]
    assert pwl_points(source_line(files["deck.sp"])) == [("xs", list(range(97)), list(axes[2]))]
    index = tables.charge_axes(axes)
    band = drain_line(files[tables.BAND_CIRCUIT])
    sources = list(tables.band_axes(axes, 1.2)[2])
    assert " + " in band
    assert pwl_points(band) == [("xs", list(range(61)), sources),
                                ("xd", list(range(len(tables.BAND_OFFSETS))), list(tables.BAND_OFFSETS))]
    assert pwl_points(source_line(files[tables.BAND_CIRCUIT])) == [("xs", list(range(61)), sources)]
    diagonal = drain_line(files[tables.DIAGONAL_CIRCUIT])
    assert diagonal.endswith(" + 1e-06") and pwl_points(diagonal) == [("xs", list(range(97)), list(axes[2]))]
    assert pwl_points(drain_line(files[tables.CHARGE_CIRCUIT])) == [("xd", list(range(49)), list(axes[0][index[0]]))]
    assert pwl_points(source_line(files[tables.CHARGE_CIRCUIT])) == [("xs", list(range(49)), list(axes[2][index[2]]))]
    for name in (tables.BAND_CIRCUIT, tables.DIAGONAL_CIRCUIT, tables.CHARGE_CIRCUIT):
        assert ".control" not in files[name] and ".endc" not in files[name]
    offsets = np.array(tables.BAND_OFFSETS)
    assert np.all(np.diff(offsets) > 0) and np.max(np.abs(offsets)) == tables.BAND_EDGE
    assert tables.DIAGONAL_OFFSET in tables.BAND_OFFSETS and 0.0 not in tables.BAND_OFFSETS


def test_template_without_a_control_block_fails(tmp_path):
    corner = config.corner("tt_1p20V_27C")
    template = tmp_path / "device_sweep.sp"
    text = tables.TEMPLATE.read_text()
    template.write_text(text[:text.index(".control")] + ".end\n" + "* @GRID_SAVE@ @GRID_STEPS@ @BAND_CIRCUIT@ "
                        "@BAND_SAVE@ @BAND_STEPS@ @DIAGONAL_CIRCUIT@ @DIAGONAL_SAVE@ @DIAGONAL_STEPS@ @CHARGE_CIRCUIT@ "
                        "@CHARGE_SAVE@ @CHARGE_STEPS@\n")
    with pytest.raises(tables.TableError, match="no .control block"):
        tables.render_sweep(nand3_types()[1], corner, tables.corner_axes(corner), template)


def test_render_rejects_unknown_and_unused_fields():
    with pytest.raises(SpiceError, match="@MISSING@ has no value"):
        render("x @MISSING@", {}, "deck.sp")
    with pytest.raises(SpiceError, match="no field EXTRA"):
        render("x", {"EXTRA": 1}, "deck.sp")


def test_table_path_follows_type_and_corner():
    types = nand3_types()
    tt, ss = config.corner("tt_1p20V_27C"), config.corner("ss_1p08V_125C")
    paths = {tables.table_path(types[1], tt), tables.table_path(types[-1], tt), tables.table_path(types[1], ss)}
    assert len(paths) == 3
    assert tables.table_path(types[1], tt) == tables.table_path(types[1], tt)
    assert tables.table_path(types[1], tt).parent.parent.name == "tt_1p20V_27C"
    assert tables.table_path(types[1], tt).parent == tables.table_path(types[-1], tt).parent


def test_tables_of_older_code_are_removed(tmp_path, monkeypatch):
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path))
    tt = config.corner("tt_1p20V_27C")
    current = tables.table_path(nand3_types()[1], tt)
    current.parent.mkdir(parents=True)
    current.write_bytes(b"current")
    folder = tables.corner_folder(tt)
    (folder / "0e3b51935f3f6aae60a6.npz").write_bytes(b"format 2")
    (folder / "0123456789abcdef").mkdir()
    (folder / "0123456789abcdef" / "x.npz").write_bytes(b"older code")
    lines = []
    removed = tables.remove_stale(tt, lines.append)
    assert sorted(entry.name for entry in removed) == ["0123456789abcdef", "0e3b51935f3f6aae60a6.npz"]
    assert [entry.name for entry in folder.iterdir()] == [current.parent.name]
    assert current.read_bytes() == b"current"
    assert lines == ["tables tt_1p20V_27C: removed 2 tables or folders left by older code"]
    assert tables.remove_stale(tt, lines.append) == [] and len(lines) == 1


def test_missing_table_names_the_type(tmp_path, monkeypatch):
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path))
    dtype = nand3_types()[-1]
    with pytest.raises(tables.TableError, match=f"no table for {dtype.key} at tt_1p20V_27C"):
        tables.load_table(dtype, config.corner("tt_1p20V_27C"))


# RAW FILES

SMALL = (np.array([0.0, 0.6, 1.2]), np.array([0.0, 1.2]), np.array([0.0, 0.6, 1.2]))


def write_raw(path, vectors):
    names = list(vectors)
    count = len(next(iter(vectors.values())))
    header = ["Title: * synthetic", "Date: none", "Plotname: DC transfer characteristic", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {count}", "Variables:"]
    header += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    header.append("Binary:")
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\n").encode() + data.tobytes())


def write_sweep(folder, dtype, axes=SMALL):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text("Note: No compatibility mode selected!\n")
    drain, gate, source = axes
    instance = tables.instance_name(dtype)
    for k, voltage in enumerate(gate):
        vd = np.tile(drain, len(source))
        vs = np.repeat(source, len(drain))
        vectors = {"v(v-sweep)": np.arange(len(vd), dtype=float), "v(d)": vd, "v(g)": np.full(len(vd), voltage),
                   "v(s)": vs}
        for name in tables.SOURCES:
            vectors[name] = np.zeros(len(vd))
        for name in tables.PSP_VALUES:
            vectors[f"@{instance}[{name}]"] = np.ones(len(vd))
        write_raw(folder / tables.raw_name(k), vectors)
    return folder


def test_collect_reads_a_good_sweep(tmp_path):
    dtype = nand3_types()[1]
    grid = tables.collect_sweep(write_sweep(tmp_path / "run", dtype), dtype, SMALL, "synthetic")
    assert grid["v(d)"].shape == (3, 2, 3)
    assert grid["v(s)"][0, 1, 2] == 1.2 and grid["v(d)"][2, 0, 1] == 1.2


def test_error_line_in_log_fails(tmp_path):
    dtype = nand3_types()[1]
    folder = write_sweep(tmp_path / "run", dtype)
    (folder / "ngspice.log").write_text((CASES / "tables_error.log").read_text())
    with pytest.raises(Exception, match="ngspice printed an error"):
        tables.collect_sweep(folder, dtype, SMALL, "synthetic")


def test_short_raw_fails(tmp_path):
    dtype = nand3_types()[1]
    folder = write_sweep(tmp_path / "run", dtype)
    raw = folder / tables.raw_name(1)
    raw.write_bytes(raw.read_bytes()[:-40])
    with pytest.raises(tables.TableError, match="out1.raw cannot be read: .*short raw file"):
        tables.collect_sweep(folder, dtype, SMALL, "synthetic")


def test_garbled_raw_fails(tmp_path):
    dtype = nand3_types()[1]
    folder = write_sweep(tmp_path / "run", dtype)
    (folder / tables.raw_name(0)).write_bytes((CASES / "tables_garbled.raw").read_bytes())
    with pytest.raises(tables.TableError, match="out0.raw cannot be read"):
        tables.collect_sweep(folder, dtype, SMALL, "synthetic")


def test_missing_raw_fails(tmp_path):
    dtype = nand3_types()[1]
    folder = write_sweep(tmp_path / "run", dtype)
    (folder / tables.raw_name(1)).unlink()
    with pytest.raises(Exception, match="out1.raw is missing"):
        tables.collect_sweep(folder, dtype, SMALL, "synthetic")


def test_raw_of_another_grid_fails(tmp_path):
    dtype = nand3_types()[1]
    shifted = (SMALL[0] + 0.01, SMALL[1], SMALL[2])
    folder = write_sweep(tmp_path / "run", dtype, shifted)
    with pytest.raises(tables.TableError, match="v\\(d\\) is 0.01 V in out0.raw at grid point \\(0, 0, 0\\), where the axis holds 0 V"):
        tables.collect_sweep(folder, dtype, SMALL, "synthetic")


@pytest.mark.parametrize("offset, fails", [(0.5e-9, False), (2e-9, True)])
def test_axis_tolerance_of_the_swept_voltages(tmp_path, offset, fails):
    dtype = nand3_types()[1]
    shifted = (SMALL[0], SMALL[1], SMALL[2] + offset)
    folder = write_sweep(tmp_path / "run", dtype, shifted)
    if fails:
        with pytest.raises(tables.TableError, match="v\\(s\\) is"):
            tables.collect_sweep(folder, dtype, SMALL, "synthetic")
    else:
        tables.collect_sweep(folder, dtype, SMALL, "synthetic")


def test_missing_log_fails(tmp_path):
    dtype = nand3_types()[1]
    folder = write_sweep(tmp_path / "run", dtype)
    (folder / "ngspice.log").unlink()
    with pytest.raises(tables.TableError, match="ngspice.log is missing"):
        tables.collect_sweep(folder, dtype, SMALL, "synthetic")


def test_missing_template_fails(tmp_path):
    corner = config.corner("tt_1p20V_27C")
    with pytest.raises(tables.TableError, match="sweep template is missing"):
        tables.render_sweep(nand3_types()[1], corner, tables.corner_axes(corner), tmp_path / "device_sweep.sp")


def test_raw_without_a_psp_value_fails(tmp_path):
    dtype = nand3_types()[-1]
    folder = write_sweep(tmp_path / "run", nand3_types()[1])
    with pytest.raises(tables.TableError, match="lacks ids"):
        tables.collect_sweep(folder, dtype, SMALL, "synthetic")


def write_band(folder, dtype, axes=SMALL, shift=None):
    """Band raw files of a device whose channel follows the sign of Vds.

    shift is (gate step, offset index, source index, volts) to move one drain voltage.
    """
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text("Note: No compatibility mode selected!\n")
    offsets, gate, source = tables.band_axes(axes, 1.2)
    instance = tables.instance_name(dtype)
    for k, voltage in enumerate(gate):
        vs = np.tile(source, len(offsets))
        vd = vs + np.repeat(offsets, len(source))
        if shift and shift[0] == k:
            vd[shift[1] * len(source) + shift[2]] += shift[3]
        # ngspice names the sdint vector as a voltage
        vectors = {"v(v-sweep)": np.arange(len(vd), dtype=float), "v(d)": vd, "v(g)": np.full(len(vd), voltage),
                   "v(s)": vs, f"@{instance}[ids]": 1e-12 * np.sign(vd - vs) * (1 + vs + 0.1 * k),
                   f"v(@{instance}[sdint])": np.ones(len(vd))}
        vectors.update({f"@{instance}[{name}]": np.full(len(vd), 1e-16 * (index + 1))
                        for index, name in enumerate(tables.CAPS)})
        write_raw(folder / tables.band_name(k), vectors)
    return folder


def test_collect_reads_a_good_band(tmp_path):
    dtype = nand3_types()[-1]
    channel, charge = tables.collect_band(write_band(tmp_path / "band", dtype), dtype, SMALL, 1.2, "synthetic")
    assert channel.shape == (len(tables.BAND_OFFSETS), 2, 3)
    assert charge.shape == (len(tables.BAND_OFFSETS), 2, 3, 9)
    caps = dict(zip(tables.CAPS, 1e-16 * np.arange(1, len(tables.CAPS) + 1)))
    assert charge[4, 1, 2, 0] == pytest.approx(caps["cdd"] + caps["cgdol"] + caps["cjd"])
    assert charge[4, 1, 2, 5] == pytest.approx(-caps["cgs"] - caps["cgsol"])
    signs = np.sign(np.array(tables.BAND_OFFSETS))
    assert np.array_equal(channel[:, 1, 2], -1e-12 * signs * (1 + 1.2 + 0.1))


def write_diagonal(folder, dtype, axes=SMALL, offset=tables.DIAGONAL_OFFSET):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ngspice.log").write_text("Note: No compatibility mode selected!\n")
    _, gate, source = axes
    instance = tables.instance_name(dtype)
    for k, voltage in enumerate(gate):
        vectors = {"v(v-sweep)": np.arange(len(source), dtype=float), "v(d)": source + offset,
                   "v(g)": np.full(len(source), voltage), "v(s)": source,
                   f"@{instance}[ids]": 1e-15 * (1 + source + 10 * k), f"v(@{instance}[sdint])": np.ones(len(source))}
        write_raw(folder / tables.diagonal_name(k), vectors)
    return folder


@pytest.mark.parametrize("polarity", [1, -1])
def test_collect_reads_the_diagonal_by_source_and_gate(tmp_path, polarity):
    dtype = nand3_types()[polarity]
    diagonal = tables.collect_diagonal(write_diagonal(tmp_path / "run", dtype), dtype, SMALL, "synthetic")
    assert diagonal.shape == (3, 2)
    assert diagonal[2, 1] == pytest.approx(polarity * 1e-15 * (1 + 1.2 + 10))
    assert diagonal[0, 0] == pytest.approx(polarity * 1e-15)


def test_diagonal_off_its_offset_fails(tmp_path):
    dtype = nand3_types()[1]
    folder = write_diagonal(tmp_path / "run", dtype, offset=2e-6)
    with pytest.raises(tables.TableError, match="Vds is 2e-06 V in .*diagonal0.raw at Vs 0 V, offset 1e-06 V"):
        tables.collect_diagonal(folder, dtype, SMALL, "synthetic")


@pytest.mark.parametrize("factor, fails", [(0.9, False), (1.1, True)])
def test_band_point_with_vds_off_fails_naming_file_and_point(tmp_path, factor, fails):
    dtype = nand3_types()[1]
    offset = tables.BAND_OFFSETS.index(0.02)
    shift = (1, offset, 1, factor * (1e-12 + 1e-12 * 0.02))
    folder = write_band(tmp_path / "band", dtype, shift=shift)
    if not fails:
        tables.collect_band(folder, dtype, SMALL, 1.2, "synthetic")
        return
    with pytest.raises(tables.TableError, match=r"Vds is 0.02.* V in .*band1.raw at Vs 0.6 V, offset 0.02 V") as caught:
        tables.collect_band(folder, dtype, SMALL, 1.2, "synthetic")
    assert str(folder / "band1.raw") in str(caught.value)


@pytest.mark.parametrize("damage, message", [
    ("missing", "band1.raw is missing"),
    ("short", "band1.raw cannot be read"),
    ("no_sdint", "band1.raw lacks sdint"),
    ("count", "band1.raw holds 12 points, expected 105"),
    ("sdint_zero", r"sdint is not \+1 or -1 in .*band1.raw"),
])
def test_damaged_band_raw_fails(tmp_path, damage, message):
    dtype = nand3_types()[1]
    folder = write_band(tmp_path / "band", dtype)
    raw = folder / tables.band_name(1)
    instance = tables.instance_name(dtype)
    vectors = read_raw(raw)
    if damage == "missing":
        raw.unlink()
    elif damage == "short":
        raw.write_bytes(raw.read_bytes()[:-40])
    elif damage == "no_sdint":
        del vectors[f"v(@{instance}[sdint])"]
    elif damage == "count":
        vectors = {name: values[:12] for name, values in vectors.items()}
    elif damage == "sdint_zero":
        vectors[f"v(@{instance}[sdint])"][7] = 0.0
    if damage in ("no_sdint", "count", "sdint_zero"):
        write_raw(raw, vectors)
    with pytest.raises(tables.TableError, match=message):
        tables.collect_band(folder, dtype, SMALL, 1.2, "synthetic")


# NGSPICE SWEEPS AND BUILT TABLES

TT = "tt_1p20V_27C"


def run_folder(name):
    return config.build_dir() / "runs" / "test_tables" / name


def test_sweep_runs_on_one_thread_and_rebuilds_its_terminal_currents():
    corner = config.corner(TT)
    dtype = nand3_types()[1]
    drain, _, source = tables.corner_axes(corner)
    axes = (drain, np.array([0.0, 1.2]), source)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    grid, timing = tables.run_sweep(dtype, corner, axes, run_folder("one_thread"))
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"sweep of {timing['points']} points: CPU {cpu:.2f} s in {wall:.2f} s wall")
    assert cpu <= tables.THREAD_RATIO * wall

    parts, sources, psp = tables.real_frame(grid, dtype.polarity, "sweep")
    scale = np.abs(parts) @ np.abs(tables.COMBINE).T
    tables.check_rebuild(psp, parts @ tables.COMBINE.T, axes, "sweep", "PSP", 0.0, tables.FRAME_RTOL * scale + 1e-30)
    vds = np.broadcast_to(drain[:, None, None] - source[None, None, :], parts.shape[:3])
    worst = tables.check_rebuild(sources, tables.rebuild_terminals(parts, vds), axes, "sweep")
    print(f"rebuild against the sources: worst {worst['error']:.1e} A at {worst['where']}")


# A small box, fine enough that the charge band blends into its grid spline within the build's bound
SMALL_BOX = (np.round(np.arange(0.0, 0.3001, 0.025), 12), np.array([0.0, 0.4, 0.8, 1.2]),
             np.round(np.arange(0.0, 0.3001, 0.025), 12))


def test_table_build_runs_one_session_and_loads(tmp_path, monkeypatch):
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path))
    corner = config.corner(TT)
    dtype = nand3_types()[-1]
    sessions = []

    def counted(*arguments, **options):
        sessions.append(arguments[1])
        return run_deck(*arguments, **options)

    monkeypatch.setattr(tables, "run_deck", counted)
    lines = []
    path, summary = tables.build_table(dtype, corner, report=lines.append, axes=SMALL_BOX)
    assert len(sessions) == 1
    assert path == tables.table_path(dtype, corner, SMALL_BOX) and path.is_file()
    assert "676 grid, 1,400 band, 52 diagonal and 196 charge points in one session" in summary
    assert not list(sessions[0].glob("*.raw"))
    with np.load(path) as data:
        assert np.array_equal(data["charge_band_offsets"], np.array(tables.CHARGE_OFFSETS))
        assert np.array_equal(data["band_offsets"], np.array(tables.BAND_OFFSETS))
        assert len(tables.CHARGE_OFFSETS) == 25 and min(abs(value) for value in tables.CHARGE_OFFSETS) == 1e-6
        assert tuple(data["charge_shape"]) == (7, 4, 7, 9) and tuple(data["coefs_shape"]) == (13, 4, 13, 11)
        assert float(data["grid_fit"]) <= tables.SPLINE_TOLERANCE and float(data["rebuild_ratio"]) <= 1.0
    table = tables.load_table(dtype, corner, SMALL_BOX)
    current, _ = table.currents(0.0, 0.0, 0.3)
    assert current[0] < -1e-9 and current[2] > 1e-9           # on, from the source out of the drain
    with pytest.raises(tables.TableError, match="no table for"):
        tables.load_table(dtype, corner)


def test_session_points_at_tt():
    axes = tables.corner_axes(config.corner(TT))
    index = tables.charge_axes(axes)
    band = tables.band_axes(axes, 1.2)
    counts = (len(axes[0]) * len(axes[1]) * len(axes[2]), len(band[0]) * len(band[1]) * len(band[2]),
              len(axes[1]) * len(axes[2]), len(index[0]) * len(axes[1]) * len(index[2]))
    assert counts == (348_133, 78_995, 3_589, 88_837) and sum(counts) == 519_554


def test_band_adds_midpoints_within_the_rail_bands_only():
    axes = tables.corner_axes(config.corner(TT))
    offsets, gate, source = tables.band_axes(axes, 1.2)
    steps = np.round(np.diff(source), 9)
    near = (np.minimum(np.abs(source[:-1]), np.abs(source[:-1] - 1.2)) < 0.15 - 1e-9) | \
           (np.minimum(np.abs(source[1:]), np.abs(source[1:] - 1.2)) < 0.15 - 1e-9)
    assert np.all(steps[near] == 0.025) and np.all(steps[~near] == 0.05)
    assert near.sum() == 24 and {0.0, 0.025, 1.175, 1.2, -0.125, 1.325} <= set(np.round(source, 9))
    assert 0.175 not in np.round(source, 9) and -0.175 not in np.round(source, 9)
    sub = axes[2][tables.charge_axes(axes)[2]]
    assert set(sub) <= set(source) and np.array_equal(gate, axes[1])
    assert list(offsets) == list(tables.BAND_OFFSETS)


@pytest.mark.slow
def test_stored_tables_are_finite_and_reach_their_grid(built):
    types, _ = built
    corner = config.corner(TT)
    for dtype in types.values():
        with np.load(tables.table_path(dtype, corner)) as data:
            for name in data.files:
                if data[name].dtype.kind == "f":
                    assert np.all(np.isfinite(data[name])), f"{dtype.key}: {name}"
            assert float(data["grid_fit"]) <= tables.SPLINE_TOLERANCE
            assert float(data["rebuild_ratio"]) <= 1.0
            print(f"{dtype.key}: session {float(data['session_wall']):.1f} s (CPU {float(data['session_cpu']):.1f} s), "
                  f"fit and checks {float(data['fit_cpu']):.1f} s CPU, grid fit {float(data['grid_fit']):.1e}, "
                  f"rebuild {float(data['rebuild_error']):.1e} A")
            assert float(data["session_cpu"]) <= tables.THREAD_RATIO * float(data["session_wall"])


TABLE_BUDGET = 15 * 2 ** 20
CORNER_BUDGET = 135 * 2 ** 20


@pytest.mark.slow
def test_tables_fit_the_store_budget(built):
    types, _ = built
    corner = config.corner(TT)
    sizes = {dtype.label: tables.table_path(dtype, corner).stat().st_size for dtype in types.values()}
    print("table sizes (MiB): " + ", ".join(f"{label} {size / 2 ** 20:.1f}" for label, size in sizes.items()))
    assert max(sizes.values()) <= TABLE_BUDGET
    assert sum(sizes.values()) <= CORNER_BUDGET


DAMAGE = {
    "crc": "the unpacked coefficients fail their CRC",
    "shifted": "at Vd .* where the sweep gave",
    "scaled": "igcd.* at Vd .* where the sweep gave",
    "stale": "lacks sample_parts; rebuild it with make tables",
    "renamed": "stores .* iavld .* rebuild it with make tables",
    "garbled": "cannot be read",
    "charge_crc": "the unpacked charge coefficients fail their CRC",
    "charge_shifted": "charge entry d.* at Vd .* where the sweep gave",
    "band_crc": "the unpacked band coefficients fail their CRC",
    "band_shifted": "band channel form at Vds .* where the sweep gave",
}


@pytest.mark.slow
@pytest.mark.parametrize("damage", list(DAMAGE))
def test_damaged_table_does_not_load(built, tmp_path, monkeypatch, damage):
    types, _ = built
    corner = config.corner(TT)
    dtype = types[("sg13g2_nand3_1", -1)]
    with np.load(tables.table_path(dtype, corner)) as data:
        arrays = {name: data[name] for name in data.files}
    coefs = tables.unpack_coefs(arrays["packed_coefs"], tuple(arrays["coefs_shape"]), "copy")
    if damage in ("crc", "shifted"):
        coefs = np.roll(coefs, 1, axis=2)
    elif damage == "scaled":
        coefs[..., tables.STORED.index("igcd")] *= 1 + 1e-6
    elif damage == "stale":
        del arrays["sample_parts"]
    elif damage == "renamed":
        arrays["parts"] = np.array(tables.PARTS)
    elif damage.startswith(("charge", "band")):
        name = damage.split("_")[0]
        stored = tables.unpack_coefs(arrays[f"packed_{name}"], tuple(arrays[f"{name}_shape"]), "copy")
        if damage.endswith("crc"):
            stored.view(np.uint8).reshape(-1)[stored.nbytes // 2] ^= 0x01
        else:
            stored = np.roll(stored, 1, axis=2)
            arrays[f"{name}_crc"] = np.array(zlib.crc32(stored.tobytes()))
        arrays[f"packed_{name}"] = tables.pack_coefs(stored)
    arrays["packed_coefs"] = tables.pack_coefs(coefs)
    if damage != "crc":
        arrays["coefs_crc"] = np.array(zlib.crc32(coefs.tobytes()))
    monkeypatch.setenv("STACKLEAK_BUILD", str(tmp_path))
    path = tables.table_path(dtype, corner)
    path.parent.mkdir(parents=True)
    np.savez(path, **arrays)
    if damage == "garbled":
        data = bytearray(path.read_bytes())
        data[len(data) // 2] ^= 0xFF
        path.write_bytes(bytes(data))
    with pytest.raises(tables.TableError, match=DAMAGE[damage]) as caught:
        tables.load_table(dtype, corner)
    assert str(path) in str(caught.value)


@pytest.mark.slow
def test_grid_points_return_the_swept_currents(built):
    """The raw points kept with each table come from its own sweep, so they hold it to rounding.

    Within the band the channel comes from the band sweep, which meets the grid sweep only to the
    solver's tolerance, so the grid spline alone is held to rounding there.
    """
    types, loaded = built
    corner = config.corner(TT)
    offsets = np.array(tables.BAND_OFFSETS)
    worst = {True: (0.0, None), False: (0.0, None)}
    for key, dtype in types.items():
        table = loaded[key]
        with np.load(tables.table_path(dtype, corner)) as data:
            index, parts, sources = data["sample_index"], data["sample_parts"], data["sample_terminals"]
        assert len(index) == tables.SAMPLE_POINTS == 512
        inside = 0
        for (i, j, k), raw, measured in zip(index, parts, sources):
            point = (table.axes[0][i], table.axes[1][j], table.axes[2][k])
            vds = point[0] - point[2]
            current = tables.rebuild_terminals(table.part_values(*point, band=False), vds)
            expected = tables.rebuild_terminals(raw, vds)
            scale = np.abs(tables.COMBINE) @ np.abs(raw)
            assert np.all(np.abs(current - expected) <= 1e-9 * scale + 1e-27), (dtype.key, point)
            assert np.all(np.abs(current - measured)
                          <= tables.REBUILD_RTOL * np.abs(measured) + tables.REBUILD_ATOL + 1e-9 * scale)
            if abs(vds) < tables.BAND_EDGE:
                inside += 1
                channel = table.part_values(*point)[0]
                # a point of the band sweep has its Vds on an offset and its Vs on the band's source points
                swept = bool(np.min(np.abs(offsets - vds)) < 1e-9
                             and np.min(np.abs(table.band_spline.axes[2] - point[2])) < 1e-12)
                # Two sweeps meet to the solver's tolerance on PSP's internal nodes, and elsewhere the band
                # is interpolated over offset steps of up to 20 mV and source steps of 50 mV.
                bound = 1e-5 * abs(raw[0]) + 1e-21 if swept else 1e-3 * abs(raw[0]) + 1e-21
                ratio = abs(channel - raw[0]) / bound
                if ratio > worst[swept][0]:
                    worst[swept] = (ratio, f"{dtype.key} Vd {point[0]:g} V, Vg {point[1]:g} V, Vs {point[2]:g} V, "
                                           f"table {channel:.6e} A, sweep {raw[0]:.6e} A")
        assert inside > 0, dtype.key
    # A point of the band sweep meets the grid to the solver's tolerance, any other is interpolated.
    for swept, (ratio, where) in worst.items():
        print(f"worst band channel {'on' if swept else 'between'} the offsets: {ratio:.2f} of its bound, {where}")
    assert max(ratio for ratio, _ in worst.values()) <= 1.0


@pytest.mark.slow
def test_junction_values_stay_on_their_own_terminal(built):
    """A junction value left in PSP's frame would follow Vs where Vds < 0, where it must follow Vd."""
    _, loaded = built
    rng = np.random.default_rng(13)
    for polarity in (1, -1):
        table = loaded[("sg13g2_nor4_2", polarity)]
        for volts in (-0.4, 0.03, 0.6, 1.17, 1.6):
            drain = [table.parts(volts, vg, vs)["ijd"] for vg, vs in zip(rng.uniform(-0.3, 1.5, 20),
                                                                         rng.uniform(-0.6, 1.8, 20))]
            source = [table.parts(vd, vg, volts)["ijs"] for vd, vg in zip(rng.uniform(-0.6, 1.8, 20),
                                                                          rng.uniform(-0.3, 1.5, 20))]
            assert np.ptp(drain) <= 1e-12 * np.max(np.abs(drain)), (polarity, volts)
            assert np.ptp(source) <= 1e-12 * np.max(np.abs(source)), (polarity, volts)


def direct_runs(dtype, corner, points, name, title, saves=()):
    """One operating point of a single device at each point, in its own folder; returns the folder."""
    body = 0.0 if dtype.polarity > 0 else corner.vdd
    steps = []
    for k, (vd, vg, vs) in enumerate(points):
        steps += [f"alter vd dc = {vd!r}", f"alter vg dc = {vg!r}", f"alter vs dc = {vs!r}", "op", f"write op{k}.raw"]
    deck = "\n".join([
        f"* direct {title} of {dtype.key}",
        f".lib cornerMOSlv.lib {corner.models}", f".temp {corner.temp:g}",
        ".options gmin=1e-15 abstol=1e-16 reltol=1e-7 vntol=1e-10",
        "vd d 0 0", "vg g 0 0", "vs s 0 0", f"vb b 0 {body!r}",
        f"XD d g s b {dtype.model} {dtype.instance_params()}",
        ".control", "set num_threads=1", "set filetype=binary", *([f"save {' '.join(saves)}"] if saves else []),
        *steps, "quit", ".endc", ".end", ""])
    return run_deck(deck, run_folder(name), [f"op{k}.raw" for k in range(len(points))], name)


def direct_operating_points(dtype, corner, points, name):
    folder = direct_runs(dtype, corner, points, name, "operating points")
    currents = []
    for k in range(len(points)):
        raw = read_raw(folder / f"op{k}.raw")
        currents.append([-raw[source][0] for source in ("i(vd)", "i(vg)", "i(vs)", "i(vb)")])
    return np.array(currents)


@pytest.mark.slow
@pytest.mark.parametrize("cell", ["sg13g2_nand3_1", "sg13g2_nor4_2"])
@pytest.mark.parametrize("polarity", [1, -1])
def test_rebuilt_currents_match_ngspice_next_to_the_diagonal(built, cell, polarity):
    types, loaded = built
    corner = config.corner(TT)
    table = loaded[(cell, polarity)]
    states = {1: {"on": (1.2, 0.0), "off": (0.0, 0.1013)}, -1: {"on": (0.0, 1.2), "off": (1.2, 1.0987)}}[polarity]
    points, labels = [], []
    for state, (vg, vs) in states.items():
        for offset in (0.2e-6, 2.5e-3, -2.5e-3):
            points.append((vs + offset, vg, vs))
            labels.append(f"{state} Vds {offset:+.1e} V")
    reference = direct_operating_points(types[(cell, polarity)], corner, points, f"diagonal_{cell}_{polarity}")
    for label, point, expected in zip(labels, points, reference):
        current, _ = table.currents(*point)
        error = np.abs(current - expected)
        print(f"{cell} {label}: ngspice {np.array2string(expected, precision=4)} A, error "
              f"{np.array2string(error, precision=1)} A")
        assert np.all(error <= 1e-3 * np.abs(expected) + 5e-16), label


@pytest.mark.slow
@pytest.mark.parametrize("corner_name", [TT, "ss_1p08V_125C"])
@pytest.mark.parametrize("polarity", [1, -1])
def test_junction_next_to_the_body_rail(cell_tables, corner_name, polarity):
    # The drain junction passes zero where the drain meets the body rail, inside the 5 mV rail
    # steps and beyond them in the 25 mV outer steps. At 125 C it is about 3e-10 A/V there, and
    # nor4_2 1011 at ss holds net3 17.4 mV under VDD.
    corner = config.corner(corner_name)
    cells, found = cell_tables(["sg13g2_nor4_2"], corner)
    (dtype,) = [dtype for dtype in cells["sg13g2_nor4_2"].device_types() if dtype.polarity == polarity]
    rail = corner.vdd if polarity < 0 else 0.0
    offsets = (-0.0026, 0.0074, 0.0126, 0.0174, 0.0226, 0.0401, 0.0725, -0.0075, -0.0125, -0.0375)
    points = [(rail + polarity * offset, rail, rail) for offset in offsets]
    reference = direct_operating_points(dtype, corner, points, f"junction_{corner_name}_{polarity}")
    for point, expected in zip(points, reference):
        current, _ = found[dtype].currents(*point)
        error = np.abs(current - expected)
        print(f"{corner_name} drain {point[0]:.4f} V: ngspice {np.array2string(expected, precision=4)} A, "
              f"error {np.array2string(error, precision=1)} A")
        assert np.all(error <= 2e-3 * np.abs(expected) + 5e-16), point


@pytest.mark.slow
@pytest.mark.parametrize("polarity", [1, -1])
def test_interpolation_against_a_denser_sweep(built, polarity):
    types, loaded = built
    corner = config.corner(TT)
    dtype = types[("sg13g2_nand3_1", polarity)]
    table = loaded[("sg13g2_nand3_1", polarity)]
    drain, gate, source = tables.corner_axes(corner)
    middle = lambda axis: np.round((axis[1:] + axis[:-1]) / 2, 12)
    axes = (middle(drain), np.array([0.025, 0.475, 0.875, 1.175]), middle(source))
    grid, _ = tables.run_sweep(dtype, corner, axes, run_folder(f"dense_{polarity}"))
    _, sources, _ = tables.real_frame(grid, polarity, "dense sweep")

    worst = {}
    for i, vd in enumerate(axes[0]):
        for k, vs in enumerate(axes[2]):
            if not (0 <= vd <= corner.vdd and 0 <= vs <= corner.vdd):
                continue
            for j, vg in enumerate(axes[1]):
                current, _ = table.currents(vd, vg, vs)
                expected = sources[i, j, k]
                error = np.abs(current - expected)
                ratio = error / (5e-3 * np.abs(expected) + 5e-15)
                for t, name in enumerate(tables.TERMINALS):
                    if ratio[t] > worst.get(name, (0,))[0]:
                        worst[name] = (ratio[t], error[t], expected[t], (float(vd), float(vg), float(vs)))
    for name, (ratio, error, expected, point) in worst.items():
        print(f"{dtype.key} {name}: worst error {error:.2e} A on {expected:.3e} A at {point} "
              f"({ratio:.2f} of the bound)")
    assert max(item[0] for item in worst.values()) <= 1.0


@pytest.mark.slow
@pytest.mark.parametrize("polarity", [1, -1])
def test_jacobian_of_a_real_table(built, polarity):
    _, loaded = built
    points = [(0.1013, 0.0, 0.0507), (0.2e-6, 1.2, 0.0), (1.1987, 0.3, 1.2), (0.6, 0.61, 0.6 + 3e-6)]
    # in the band alone, in the blend and next to its edge, on both sides of the diagonal
    sources = {0.01: (0.3127, 0.0), 0.07: (0.6013, 0.61), 0.099: (1.0987, 1.2)}
    for size, (vs, vg) in sources.items():
        points += [(vs + size, vg, vs), (vs - size, vg, vs)]
    check_jacobian(loaded[("sg13g2_nand3_1", polarity)], points, step=1e-7, rtol=1e-4, atol=1e-18)


# CPU time, not wall time, so that other work on the machine does not move the figures. The
# bounds are about five times what one loaded core gave (190 us a call, 0.8 s a load).
EVALUATION_CPU = 1e-3               # s per currents() call
LOAD_CPU = 5.0                      # s per table load, with its sample check


@pytest.mark.slow
def test_evaluation_and_load_time(built):
    types, loaded = built
    table = loaded[("sg13g2_nand3_1", 1)]
    rng = np.random.default_rng(5)
    points = rng.uniform(0.0, 1.2, size=(2000, 3))
    start = time.process_time()
    for point in points:
        table.currents(*point, device="XN1 of sg13g2_nand3_1", nets=("net2", "B", "net3"))
    per_call = (time.process_time() - start) / len(points)
    start = time.process_time()
    tables.load_table(types[("sg13g2_nand3_1", 1)], config.corner(TT))
    load = time.process_time() - start
    print(f"currents(): {per_call * 1e6:.0f} us CPU per call, load {load:.2f} s CPU")
    assert per_call <= EVALUATION_CPU
    assert load <= LOAD_CPU


# Design review B6 and its review: the channel next to the diagonal must hold 1 % between grid
# points, in every band of the drain and source axis and in the last interval at each end. The
# PMOS form dips at Vds = 0 over less than the 5 mV step, which the grid alone misses by 2 %
# (Vs 0.1625 V and -0.0125 V, gate at 0 V).
DIAGONAL_SOURCES = (-0.5875, -0.4375, -0.425, -0.0125, 0.0025, 0.0525, 0.1475, 0.1625, 0.3125, 0.6125, 1.0375,
                    1.0525, 1.1475, 1.1975, 1.2125, 1.625, 1.6375, 1.7875)


@pytest.mark.slow
@pytest.mark.parametrize("polarity", [1, -1])
def test_channel_next_to_the_diagonal_in_every_band(built, polarity):
    types, loaded = built
    corner = config.corner(TT)
    table = loaded[("sg13g2_nand3_1", polarity)]
    points = [(vs + offset, vg, vs) for vs in DIAGONAL_SOURCES for vg in (0.0, 0.6, 1.2) for offset in (1e-4, -1e-4)]
    reference = direct_operating_points(types[("sg13g2_nand3_1", polarity)], corner, points,
                                        f"diagonal_bands_{polarity}")
    worst, where = 0.0, None
    for point, expected in zip(points, reference):
        current, _ = table.currents(*point)
        ratio = abs(current[0] - expected[0]) / (1e-2 * abs(expected[0]) + 5e-16)
        if ratio > worst:
            worst, where = ratio, point
    print(f"worst drain current error {worst:.2f} of 1 % at Vd, Vg, Vs = {where}")
    assert len(points) == 108
    assert worst <= 1.0


# CHARGE

# the body couplings, which the charge matrix leaves out, with the drain and source ones swapped with PSP's frame
BODY_CAPS = ("cgb", "cdb", "csb")


def direct_capacitances(dtype, corner, points, name, body=False):
    """PSP's operating-point capacitances at each point, put back on the real drain and source, in CAPS
    order and with body set then in BODY_CAPS order."""
    instance = f"@n.xd.n{dtype.model}"
    names = tables.CAPS + (BODY_CAPS if body else ())
    saves = [f"{instance}[{name}]" for name in names + ("sdint",)]
    folder = direct_runs(dtype, corner, points, name, "capacitances", saves)
    # ngspice names sdint v(@n.xd.n<model>[sdint]) and the capacitances @n.xd.n<model>[cgg]
    pattern = re.compile(r"@" + re.escape(tables.instance_name(dtype)) + r"\[(\w+)\]")
    found = []
    for k in range(len(points)):
        raw = {pattern.search(key).group(1): values[0] for key, values in read_raw(folder / f"op{k}.raw").items()
               if pattern.search(key)}
        caps = {name: raw[name] for name in names}
        if raw["sdint"] < 0:
            for source_name, drain_name in tables.SWAPPED_CAPS + ((("csb", "cdb"),) if body else ()):
                caps[source_name], caps[drain_name] = caps[drain_name], caps[source_name]
        found.append(np.array([caps[name] for name in names]))
    return np.array(found)


def direct_charge_matrices(dtype, corner, points, name):
    """dQ/dV (drain, gate, source rows and columns) from PSP's operating-point capacitances at each point."""
    return tables.charge_matrix(direct_capacitances(dtype, corner, points, name))


# Off the 50 mV charge grid in all three axes, in the first and last interval of each axis, with
# the drain above and below the source and the gate near threshold.
CHARGE_POINTS = [(0.337, 0.613, 0.121), (1.78, 1.47, -0.57), (-0.57, -0.28, 1.78), (0.912, 0.377, 0.233),
                 (0.233, 0.377, 0.912), (-0.38, 1.12, -0.41), (1.52, 0.02, 1.23)]


@pytest.mark.slow
@pytest.mark.parametrize("polarity", [1, -1])
def test_charge_matrix_against_ngspice_off_the_grid(built, polarity):
    types, loaded = built
    table = loaded[("sg13g2_nand3_1", polarity)]
    reference = direct_charge_matrices(types[("sg13g2_nand3_1", polarity)], config.corner(TT), CHARGE_POINTS,
                                       f"charge_{polarity}")
    for point, expected in zip(CHARGE_POINTS, reference):
        ours = table.capacitance(*point).ravel()
        rows = np.repeat(np.abs(expected).reshape(3, 3).max(axis=1), 3)
        ratio = np.abs(ours - expected) / (1e-2 * rows)
        print(f"{point}: worst entry d{tables.CHARGE_ENTRIES[int(np.argmax(ratio))]} at {ratio.max():.2f} of 1 %")
        assert ratio.max() <= 1.0, point


def test_charge_matrix_by_hand():
    # A power of two per capacitance, so that every sum of terms is unique and a swapped, missing
    # or extra term shows.
    caps = 2.0 ** np.arange(len(tables.CAPS))
    c = dict(zip(tables.CAPS, caps))
    assert tables.CHARGE_ENTRIES == ("dd", "dg", "ds", "gd", "gg", "gs", "sd", "sg", "ss")
    stacked = tables.charge_matrix(np.stack([caps, 2 * caps]))
    assert stacked.shape == (2, 9) and np.array_equal(stacked[1], 2 * stacked[0])
    matrix = tables.charge_matrix(caps).reshape(3, 3)
    assert matrix[0, 0] == c["cdd"] + c["cgdol"] + c["cjd"]
    assert matrix[0, 1] == -c["cdg"] - c["cgdol"]
    assert matrix[0, 2] == -c["cds"]
    assert matrix[1, 0] == -c["cgd"] - c["cgdol"]
    assert matrix[1, 1] == c["cgg"] + c["cgsol"] + c["cgdol"]
    assert matrix[1, 2] == -c["cgs"] - c["cgsol"]
    assert matrix[2, 0] == -c["csd"]
    assert matrix[2, 1] == -c["csg"] - c["cgsol"]
    assert matrix[2, 2] == c["css"] + c["cgsol"] + c["cjs"]


@pytest.mark.slow
@pytest.mark.parametrize("polarity", [1, -1])
def test_charge_rows_sum_to_their_body_coupling(built, polarity):
    # Each PSP row sums to zero with the body column, so a row over drain, gate and source keeps
    # the body coupling alone (cdb + cjd, cgb, csb + cjs).
    types, loaded = built
    points = [(0.6, 1.2, 0.2), (0.05, 0.0, 0.0), (1.1, 0.3, 1.15)]
    caps = direct_capacitances(types[("sg13g2_nand3_1", polarity)], config.corner(TT), points,
                               f"charge_rows_{polarity}", body=True)
    for point, found in zip(points, caps):
        c = dict(zip(tables.CAPS + BODY_CAPS, found))
        matrix = tables.charge_matrix(found[:len(tables.CAPS)]).reshape(3, 3)
        sums = matrix.sum(axis=1)
        body = np.array([c["cdb"] + c["cjd"], c["cgb"], c["csb"] + c["cjs"]])
        assert np.allclose(sums, body, rtol=1e-9, atol=1e-12 * np.abs(matrix).max()), point
        assert np.all(sums > 0), point
        ours = loaded[("sg13g2_nand3_1", polarity)].capacitance(*point).sum(axis=1)
        assert np.allclose(ours, sums, rtol=1e-2, atol=1e-18), point


@pytest.mark.parametrize("axis, expected", [
    ([0.0, 0.03, 0.05, 0.07, 0.1, 0.12], [0, 2, 5]),
    ([0.0, 0.0479, 0.0481, 0.1], [0, 2, 3]),
    ([0.0, 0.05, 0.1, 0.1239], [0, 1, 3]),
    ([0.0, 0.05, 0.1, 0.1241], [0, 1, 2, 3]),
])
def test_sub_axis_keeps_both_ends_and_the_spacing(axis, expected):
    # A short last step of less than half the spacing moves the last kept point to the end instead.
    axis = np.array(axis)
    picked = tables.sub_axis(axis)
    assert list(picked) == expected
    steps = np.diff(axis[picked])
    assert np.all(steps[:-1] >= tables.CHARGE_SPACING) and steps[-1] >= tables.CHARGE_SPACING / 2


def test_sub_axis_of_the_channel_axis_steps_50_mv():
    axis = tables.channel_axis(1.2)
    picked = axis[tables.sub_axis(axis)]
    assert picked[0] == -0.6 and picked[-1] == 1.8
    assert np.allclose(np.diff(picked), 0.05, rtol=0, atol=1e-12)
    assert len(picked) == 49
    assert np.array_equal(tables.sub_axis(tables.gate_axis(1.2)), np.arange(37))


# LOADED TABLES

def test_loaded_loads_a_table_once_until_its_file_changes(tmp_path, monkeypatch):
    path = tmp_path / "table.npz"
    path.write_bytes(b"first")
    monkeypatch.setattr(tables, "table_path", lambda dtype, corner: path)
    monkeypatch.setattr(tables, "load_table", lambda dtype, corner: object())
    monkeypatch.setattr(tables, "_LOADED", {})
    monkeypatch.setattr(tables, "LOADS", Counter())
    first = tables.loaded("type", "corner")
    assert tables.loaded("type", "corner") is first
    assert tables.LOADS == {path: 1}
    path.write_bytes(b"rebuilt, longer")
    again = tables.loaded("type", "corner")
    assert again is not first and tables.loaded("type", "corner") is again
    assert tables.LOADS == {path: 2}


# COMPILED EVALUATION
# The kernel of stackleak/kernel.c against the Python evaluation of the same table. Both sum the same
# spline terms and parts in another order, so they agree to rounding, bounded here at 1e-12 of the
# magnitude that the rounding scales with:
# - a current: of its terminal's summed part magnitudes, as the table's own point checks bound a
#   terminal, because the parts cancel in the sum;
# - a Jacobian entry: of its terminal's summed part slopes, each part's slope taken as its largest over
#   Vd, Vg and Vs, since a part's slope along a voltage it hardly depends on is rounding of its spline
#   terms, which scale with its slope along the others (a PMOS overlap current: 7.6e-23 A/V on Vd beside
#   4.1e-12 A/V on Vg, the two evaluations 7.5e-24 A/V apart). The channel's slope on Vd and Vs is the
#   difference of two terms, the form's slope times I and I e^-x / Vt over 1 - e^-x, which in reverse at
#   2.4 V are 40 times its size, so its magnitude is taken with the second term twice;
# - a charge entry: of its own value.
# Each has an absolute floor for values near zero, where the spline terms themselves cancel: 1e-27 A
# for a current, 1e-27 A/V for a Jacobian entry and 1e-30 F for a charge entry.
KERNEL_RTOL = 1e-12
KERNEL_FLOORS = {"current": 1e-27, "Jacobian": 1e-27, "charge": 1e-30}


def kernel_scales(table, point):
    """The magnitudes above: (4,) for the currents and (4, 3) for the Jacobian, from the Python evaluation."""
    values, gradients = table._parts(*point, None, None)
    combine = np.abs(tables.COMBINE)
    slopes = np.abs(gradients).max(axis=1)
    x = table.polarity * (point[0] - point[2]) / table.vt
    quotient = math.exp(table.current_spline.evaluate(point)[0, 0])
    slopes[0] += 2 * quotient * math.exp(-x) / table.vt
    current = combine @ np.abs(values) + tables.CHANNEL_SHUNT * abs(point[0] - point[2])
    return current, np.repeat((combine @ slopes + tables.CHANNEL_SHUNT)[:, None], 3, axis=1)


def kernel_misses(name, ours, theirs, scale):
    """Ratio of each difference to its bound."""
    scale = np.abs(theirs) if scale is None else np.maximum(scale, np.abs(theirs))
    return np.abs(np.asarray(ours) - theirs) / (KERNEL_RTOL * scale + KERNEL_FLOORS[name])


def kernel_points(drain, gate, count, seed):
    """count points over a table's axes (drain and source alike): the eight corners, points in the
    first and last interval of each axis, points within 0.12 V of the diagonal, so that the band, the
    blend and the grid beyond it all show, and points anywhere."""
    rng = np.random.default_rng(seed)

    def draw(axis, size):
        pick = rng.integers(0, 3, size)
        last = rng.uniform(axis[-2], axis[-1], size)
        first = rng.uniform(axis[0], axis[1], size)
        anywhere = rng.uniform(axis[0], axis[-1], size)
        return np.where(pick == 0, last, np.where(pick == 1, first, anywhere))

    corners = [(d, g, s) for d in drain[[0, -1]] for g in gate[[0, -1]] for s in drain[[0, -1]]]
    share = (count - len(corners)) // 2
    spread = np.column_stack([draw(drain, share), draw(gate, share), draw(drain, share)])
    source = rng.uniform(drain[0], drain[-1], count - len(corners) - share)
    near = np.clip(source + rng.uniform(-0.12, 0.12, len(source)), drain[0], drain[-1])
    diagonal = np.column_stack([near, draw(gate, len(source)), source])
    return np.vstack([np.array(corners), spread, diagonal])


def check_kernel(table, points, label):
    """The compiled and the Python evaluation of a table at points, in the bounds above."""
    current, jac, charge = kernel.compiled(table).points(points)
    plain = [(table.currents(*point), table.capacitance(*point), kernel_scales(table, point)) for point in points]
    expected = {"current": (np.array([found[0][0] for found in plain]), np.array([found[2][0] for found in plain])),
                "Jacobian": (np.array([found[0][1] for found in plain]), np.array([found[2][1] for found in plain])),
                "charge": (np.array([found[1] for found in plain]), None)}
    for name, ours in (("current", current), ("Jacobian", jac), ("charge", charge)):
        theirs, scale = expected[name]
        ratio = kernel_misses(name, ours, theirs, scale)
        worst = np.unravel_index(np.argmax(ratio), ratio.shape)
        print(f"{label}: {name} within {ratio[worst]:.2g} of its bound, worst relative to its own value "
              f"{np.max(np.abs(ours - theirs) / np.maximum(np.abs(theirs), 1e-300)):.1e}")
        assert ratio[worst] <= 1, (f"{label}: {name} {worst} at {points[worst[0]]} is {ours[worst]!r}, "
                                   f"the Python evaluation gives {theirs[worst]!r}")


def band_weights(points):
    return np.array([tables.band_window(vd - vs)[0] for vd, _, vs in points])


@pytest.mark.parametrize("polarity", [1, -1])
def test_compiled_evaluation_matches_python_on_a_synthetic_table(polarity):
    table = synthetic_table(polarity, tilted=True)
    points = kernel_points(DRAIN, GATE, 1000, seed=11)
    weights = band_weights(points)
    assert np.sum(weights == 1) >= 100 and np.sum((weights > 0) & (weights < 1)) >= 50 and np.sum(weights == 0) >= 200
    for axis, values in ((0, DRAIN), (1, GATE), (2, DRAIN)):
        assert np.sum(points[:, axis] > values[-2]) >= 100 and np.sum(points[:, axis] < values[1]) >= 100
    check_kernel(table, points, f"synthetic polarity {polarity}")


@pytest.mark.slow
def test_compiled_evaluation_matches_python_on_the_built_tables(built):
    _, loaded = built
    for (cell, polarity), table in loaded.items():
        points = kernel_points(table.axes[0], table.axes[1], 1000, seed=12)
        assert np.sum(band_weights(points) > 0) >= 300
        check_kernel(table, points, f"{cell} polarity {polarity}")


def test_compiled_evaluation_without_band_or_charge():
    table = synthetic_table(1, band=False)
    points = kernel_points(DRAIN, GATE, 200, seed=13)
    current, jac = kernel.compiled(table).points(points, charge=False)
    for point, ours, ours_jac in zip(points, current, jac):
        theirs, theirs_jac = table.currents(*point)
        scales = kernel_scales(table, point)
        assert np.all(kernel_misses("current", ours, theirs, scales[0]) <= 1), point
        assert np.all(kernel_misses("Jacobian", ours_jac, theirs_jac, scales[1]) <= 1), point
    bare = tables.DeviceTable("synthetic", "tt", 1, VT, AXES, table.current_spline.knots, table.current_spline.coefs)
    with pytest.raises(tables.TableError, match="holds no charge matrix"):
        kernel.compiled(bare).points(points[:3])


def synthetic_cell(tilted=False):
    """A NAND2 of synthetic tables with one inner net, whose inputs A and B ramp in the tests."""
    nmos = netlist.DeviceType("sg13_lv_nmos", 740e-9, 130e-9, 1, 2.5e-13, 2.5e-13, 2.2e-6, 2.2e-6, 1)
    pmos = netlist.DeviceType("sg13_lv_pmos", 1.12e-6, 130e-9, 1, 3.8e-13, 3.8e-13, 2.9e-6, 2.9e-6, 1)
    devices = [netlist.Device("XP0", "Y", "A", "VDD", "VDD", pmos), netlist.Device("XP1", "Y", "B", "VDD", "VDD", pmos),
               netlist.Device("XN0", "Y", "A", "net1", "VSS", nmos), netlist.Device("XN1", "net1", "B", "VSS", "VSS", nmos)]
    cell = netlist.Cell("synthetic_nand2", ["A", "B", "Y", "VDD", "VSS"], devices, inputs=["A", "B"], outputs=["Y"])
    return cell, {nmos: synthetic_table(1, tilted=tilted), pmos: synthetic_table(-1, tilted=tilted)}


def test_compiled_cell_matches_python_assembly():
    cell, found = synthetic_cell(tilted=True)
    compiled = stack.Network(cell, found, 1.2, {"A": 1, "B": 0}, pins=["B"])
    plain = stack.Network(cell, found, 1.2, {"A": 1, "B": 0}, pins=["B"], compiled=False)
    assert compiled.kernel is not None and plain.kernel is None
    rng = np.random.default_rng(14)
    for x in [np.array([1.2, 0.03]), np.array([0.05, 0.0]), np.array([1.19, 1.4])] + list(rng.uniform(-0.2, 1.4, (20, 2))):
        for network in (compiled, plain):
            network.fixed["B"] = 0.7
        ours, theirs = compiled.evaluate(x), plain.evaluate(x)
        # The tables' own bounds are checked above, so the sums of the cell are held to 1e-10 of their
        # largest device current or Jacobian entry.
        current, jac = np.abs(ours[0]).max(), np.abs(ours[1]).max()
        for name, a, b, size in zip(("residual", "Jacobian", "scale"), ours[:3], theirs[:3], (current, jac, jac)):
            assert a.shape == b.shape and np.allclose(a, b, rtol=1e-10, atol=1e-10 * size), (name, x)
        assert list(ours[3]) == list(theirs[3]) == ["A", "VDD", "B", "VSS"]
        assert np.allclose(list(ours[3].values()), list(theirs[3].values()), rtol=1e-10, atol=1e-27), x
        for name, a, b in zip(("capacitance", "coupling"), compiled.charge(x), plain.charge(x)):
            assert a.shape == b.shape and np.allclose(a, b, rtol=KERNEL_RTOL, atol=KERNEL_FLOORS["charge"]), (name, x)


@pytest.mark.parametrize("point, terminal, net, device", [
    ((1.4 + 1e-9, 0.5, 0.5), "drain", "Y", "XP0"),
    ((-0.2 - 1e-9, 0.5, 0.5), "drain", "Y", "XP0"),
    ((0.5, 1.3 + 1e-9, 0.5), "gate", "A", "XP0"),
    ((0.5, -0.1 - 1e-9, 0.5), "gate", "A", "XP0"),
    ((0.5, 0.5, 1.4 + 1e-9), "source", "net1", "XN0"),
    ((0.5, 0.5, float("nan")), "source", "net1", "XN0"),
])
def test_compiled_query_outside_an_axis_names_device_net_and_voltage(point, terminal, net, device):
    # Y and A are the drain and gate of XP0 and XN0, and net1 the source of XN0: the first device
    # outside its axes is named.
    cell, found = synthetic_cell()
    network = stack.Network(cell, found, 1.2, {"A": 1, "B": 1}, pins=["A"])
    assert network.kernel is not None
    network.fixed["A"] = point[1]
    x = np.array([point[0], point[2]])
    for evaluate in (network.evaluate, network.charge):
        with pytest.raises(tables.TableRangeError) as info:
            evaluate(x)
        message = str(info.value)
        assert f"{device} of synthetic_nand2" in message and f"{terminal} net {net}" in message, message
        assert f"{point[('drain', 'gate', 'source').index(terminal)]:.6g} V" in message
    with pytest.raises(tables.TableRangeError, match=f"{terminal} net {terminal} at"):
        kernel.compiled(found[cell.devices[2].type]).points([point])


def test_kernel_is_built_under_the_build_folder(build):
    path = kernel.build()
    assert path.parent == build / "kernel" and path.suffix == ".so" and path.is_file()
    assert kernel.build() == path
    assert not list(Path(kernel.SOURCE).parent.glob("*.so"))


def test_missing_compiler_is_an_error(build):
    with pytest.raises(kernel.KernelError, match="no-such-gcc is not on PATH"):
        kernel.build(compiler="no-such-gcc")


def test_failed_compile_is_an_error(build, tmp_path):
    source = tmp_path / "broken.c"
    source.write_text("int cell_currents(void) { return undeclared; }\n")
    with pytest.raises(kernel.KernelError, match=r"gcc failed on .*broken.c \(exit 1\): .*undeclared"):
        kernel.build(source=source)
    assert not list((build / "kernel").glob("*.so"))


# The kernel a cell call: CPU time, with bounds about five times what one loaded core gave
# (35 us for the currents and 15 us for the charge of the six devices of a nand3).
CELL_CURRENTS_CPU = 200e-6
CELL_CHARGE_CPU = 100e-6


@pytest.mark.slow
def test_compiled_cell_evaluation_time(cell_tables):
    cells, found = cell_tables(["sg13g2_nand3_1"], config.corner(TT))
    cell = cells["sg13g2_nand3_1"]
    network = stack.Network(cell, found, 1.2, {"A": 1, "B": 1, "C": 0}, pins=["C"])
    points = np.random.default_rng(15).uniform(0.0, 1.2, size=(2000, len(network.unknowns)))
    start = time.process_time()
    for x in points:
        network.evaluate(x)
    currents = (time.process_time() - start) / len(points)
    start = time.process_time()
    for x in points:
        network.charge(x)
    charge = (time.process_time() - start) / len(points)
    print(f"nand3 compiled: currents {currents * 1e6:.0f} us, charge {charge * 1e6:.0f} us CPU a call")
    assert currents <= CELL_CURRENTS_CPU and charge <= CELL_CHARGE_CPU

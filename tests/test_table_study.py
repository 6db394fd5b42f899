from pathlib import Path

import numpy as np
import pytest

from stackleak import config, table_study, tables
from test_tables import AXES, BAND_POINTS, POINTS, law_caps, law_parts, synthetic_table

CASES = Path(__file__).parent / "cases"


def law_terminals(points, polarity):
    points = np.asarray(points)
    parts = law_parts(points[:, 0], points[:, 1], points[:, 2], polarity)
    return tables.rebuild_terminals(parts, points[:, 0] - points[:, 2])


def law_charge(points):
    points = np.asarray(points)
    return tables.charge_matrix(law_caps(points[:, 0], points[:, 1], points[:, 2]))


# POINTS

def test_draw_covers_the_box_and_both_rails():
    vdd = 1.2
    points, kinds = table_study.draw_points(AXES, vdd, seed=3, box=200, rail=300)
    assert points.shape == (500, 3) and list(kinds).count("box") == 200 and list(kinds).count("rail") == 300
    table_study.check_points(points, AXES, "synthetic")
    near = points[kinds == "rail"]
    for column in (0, 2):
        distance = np.minimum(np.abs(near[:, column]), np.abs(near[:, column] - vdd))
        assert distance.max() <= table_study.RAIL_REACH
        assert (near[:, column] > vdd / 2).any() and (near[:, column] < vdd / 2).any()
    again, _ = table_study.draw_points(AXES, vdd, seed=3, box=200, rail=300)
    assert np.array_equal(points, again)


@pytest.mark.parametrize("point, axis", [((1.41, 0.5, 0.5), "drain"), ((0.5, -0.11, 0.5), "gate"),
                                         ((0.5, 0.5, -0.21), "source")])
def test_point_outside_an_axis_fails(point, axis):
    with pytest.raises(tables.TableError, match=f"study point 1 has the {axis}"):
        table_study.check_points([(0.3, 0.3, 0.3), point], AXES, "synthetic")


@pytest.mark.parametrize("points", [[(0.3, np.nan, 0.3)], [(0.3, 0.3)], []])
def test_garbled_points_fail(points):
    with pytest.raises(tables.TableError, match="synthetic: study point"):
        table_study.check_points(points, AXES, "synthetic")


# ERRORS

@pytest.mark.parametrize("polarity", [1, -1])
def test_table_values_follow_the_law_off_grid_and_in_the_last_interval(polarity):
    table = synthetic_table(polarity)
    points = np.array(POINTS + BAND_POINTS)
    currents, charge = table_study.table_values(table, points, "XD of synthetic")
    errors = table_study.current_errors(currents, law_terminals(points, polarity))
    assert errors.max() < 1e-9
    # the stored charge coefficients keep CHARGE_BITS of mantissa
    assert table_study.charge_errors(charge, law_charge(points)).max() < 2.0 ** -tables.CHARGE_BITS


def test_table_values_outside_an_axis_name_the_device():
    table = synthetic_table(1)
    with pytest.raises(tables.TableRangeError, match="XD of synthetic: drain net drain at 1.5 V"):
        table_study.table_values(table, np.array([(0.3, 0.3, 0.3), (1.5, 0.3, 0.3)]), "XD of synthetic")


def test_current_error_is_relative_above_the_floor_and_absolute_below():
    swept = np.array([[1e-12, -2e-15, 1e-17, 0.0]])
    ours = np.array([[1.02e-12, -2.1e-15, 3e-17, -5e-17]])
    assert table_study.current_errors(ours, swept)[0] == pytest.approx([0.02, 0.05, 0.02, 0.05])


def test_charge_error_is_over_the_row_scale():
    swept = np.array([[2.0, -1.0, 0.5, 1.0, 4.0, -1.0, 0.1, 0.2, 0.4]]) * 1e-15
    ours = swept.copy()
    ours[0, 1] += 0.04e-15          # Qd row, scale 2 fF
    ours[0, 5] -= 0.02e-15          # Qg row, scale 4 fF
    assert table_study.charge_errors(ours, swept)[0] == pytest.approx([0.02, 0.005, 0.0])


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_summary_takes_the_worst_point_either_way(order):
    points = np.array([(0.1, 0.2, 0.3), (0.4, 0.5, 0.6)])
    errors = np.array([[0.01, 0.3], [0.2, 0.02]])[list(order)]
    values = np.array([[1e-12, 2e-12], [3e-12, 4e-12]])[list(order)]
    found = table_study.summarise(errors, ("drain", "gate"), points[list(order)], values, "synthetic")
    assert found["drain"][0] == 0.2 and found["drain"][2] == (0.4, 0.5, 0.6) and found["drain"][3] == 3e-12
    assert found["gate"][0] == 0.3 and found["gate"][2] == (0.1, 0.2, 0.3) and found["gate"][3] == 2e-12
    assert found["drain"][1] == pytest.approx(0.01 + 0.99 * 0.19)


def test_summary_refuses_errors_that_are_not_finite():
    with pytest.raises(tables.TableError, match="not finite"):
        table_study.summarise(np.array([[np.nan]]), ("drain",), np.zeros((1, 3)), np.zeros((1, 1)), "synthetic")


# SWEEP OUTPUT

def test_garbled_raw_fails(tmp_path):
    path = tmp_path / table_study.RAW
    path.write_bytes((CASES / "tables_garbled.raw").read_bytes())
    dtype = next(iter(table_study.study_types()))
    with pytest.raises(tables.TableError, match="cannot be read"):
        table_study.read_points(path, dtype, np.zeros((4, 3)), "study")


def test_study_deck_maps_every_point(tmp_path):
    corner = config.corner("tt_1p20V_27C")
    dtype = table_study.study_types()[1]
    points = np.array([(0.1, 0.2, 0.3), (1.7, -0.3, -0.55), (0.0, 1.5, 1.2)])
    deck = table_study.render_points(dtype, corner, points)
    assert "pwl(v(xi), 0, 0.1, 1, 1.7, 2, 0.0)" in deck
    assert "pwl(v(xi), 0, 0.2, 1, -0.3, 2, 1.5)" in deck
    assert "dc vxi 0 2 1" in deck and "vbody bb 0 1.2" in deck and dtype.instance_params() in deck


# REPORT

def test_report_gives_each_figure():
    corner = config.corner("tt_1p20V_27C")
    dtype = table_study.study_types()[0]
    currents = {name: (0.01 * (k + 1), 0.001 * (k + 1), (0.1, 0.2, 0.3), 1e-15) for k, name in
                enumerate(tables.TERMINALS)}
    charge = {name: (0.002, 0.0005, (0.4, 0.5, 0.6), 1e-15) for name in table_study.ROWS}
    kinds = [{"box": np.arange(7) * 0.01, "rail": np.arange(7) * 0.02}]
    text = table_study.markdown_text(corner, [(dtype, (currents, charge), None)], kinds, "Written by test.")
    assert "| gate current | 2 % | 0.2 % | 0.1000, 0.2000, 0.3000 | 1.000e-15 A |" in text
    assert "| Qs row | 0.2 % | 0.05 % | 0.4000, 0.5000, 0.6000 | 1.000e-15 F |" in text
    assert f"| {dtype.label} | rail | 0 | 2 | 4 | 6 | 8 | 10 | 12 |" in text
    assert text.rstrip().endswith("Written by test.")

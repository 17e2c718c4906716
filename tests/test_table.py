"""sifta.table: bilinear lookup against hand calculations on a 3x3 table."""
import numpy as np
import pytest

from sifta.table import OutOfGrid, Table

I1 = [0.01, 0.1, 1.0]      # input slew
I2 = [0.001, 0.01, 0.1]    # load
# rows follow index_1, columns index_2; every entry differs, corners 1, 4, 7, 16
V = [[1.0, 2.0, 4.0],
     [3.0, 5.0, 8.0],
     [7.0, 11.0, 16.0]]


@pytest.fixture
def table():
    return Table(I1, I2, V)


# Hand calculations: f1 = (x1 - i1[k]) / (i1[k+1] - i1[k]), f2 likewise, then
# v = (1-f1)(1-f2) v[k,l] + f1 (1-f2) v[k+1,l] + (1-f1) f2 v[k,l+1] + f1 f2 v[k+1,l+1]
CASES = [
    # first interval in both axes:
    #   f1 = (0.037 - 0.01) / 0.09 = 0.3, f2 = (0.0046 - 0.001) / 0.009 = 0.4
    #   0.7*0.6*1 + 0.3*0.6*3 + 0.7*0.4*2 + 0.3*0.4*5 = 0.42 + 0.54 + 0.56 + 0.6 = 2.12
    ("first-first", 0.037, 0.0046, 2.12),
    # last interval in both axes:
    #   f1 = (0.73 - 0.1) / 0.9 = 0.7, f2 = (0.028 - 0.01) / 0.09 = 0.2
    #   0.3*0.8*5 + 0.7*0.8*11 + 0.3*0.2*8 + 0.7*0.2*16 = 1.2 + 6.16 + 0.48 + 2.24 = 10.08
    ("last-last", 0.73, 0.028, 10.08),
    # first interval in index_1, last in index_2:
    #   f1 = (0.082 - 0.01) / 0.09 = 0.8, f2 = (0.055 - 0.01) / 0.09 = 0.5
    #   0.2*0.5*2 + 0.8*0.5*5 + 0.2*0.5*4 + 0.8*0.5*8 = 0.2 + 2.0 + 0.4 + 3.2 = 5.8
    ("first-last", 0.082, 0.055, 5.8),
    # last interval in index_1, first in index_2:
    #   f1 = (0.19 - 0.1) / 0.9 = 0.1, f2 = (0.0073 - 0.001) / 0.009 = 0.7
    #   0.9*0.3*3 + 0.1*0.3*7 + 0.9*0.7*5 + 0.1*0.7*11 = 0.81 + 0.21 + 3.15 + 0.77 = 4.94
    ("last-first", 0.19, 0.0073, 4.94),
    # on a grid line of index_1 (0.1), off grid in index_2 (last interval, f2 = 0.2):
    #   0.8*5 + 0.2*8 = 5.6
    ("grid1-off2", 0.1, 0.028, 5.6),
    # off grid in index_1 (last interval, f1 = 0.7), on the last index_2 (0.1):
    #   0.3*8 + 0.7*16 = 2.4 + 11.2 = 13.6
    ("off1-last2", 0.73, 0.1, 13.6),
]


@pytest.mark.parametrize("name, x1, x2, expected", CASES, ids=[c[0] for c in CASES])
def test_off_grid_lookup(table, name, x1, x2, expected):
    assert table.lookup(x1, x2) == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("i", range(3))
@pytest.mark.parametrize("j", range(3))
def test_grid_points_exact(table, i, j):
    assert table.lookup(I1[i], I2[j]) == V[i][j]


def test_just_inside_last_index(table):
    # 1e-9 below the last slew, on the last load: f1 = (0.9 - 1e-9) / 0.9, so
    #   8 + f1 * (16 - 8) = 16 - 8e-9 / 0.9 = 16 - 8.89e-9
    assert table.lookup(1.0 - 1e-9, 0.1) == pytest.approx(16.0 - 8e-9 / 0.9, abs=1e-12)
    assert table.lookup(1.0, 0.1 - 1e-12) == pytest.approx(16.0, abs=1e-8)
    # rounding noise on the last index (within 1e-12 of the range) is taken as the edge
    assert table.lookup(1.0 + 1e-13, 0.1) == pytest.approx(16.0, rel=1e-12)


@pytest.mark.parametrize("x1, x2, axis", [
    (1.0 * (1 + 1e-9), 0.01, "index_1"),     # just past the last slew
    (0.01 * (1 - 1e-9), 0.01, "index_1"),    # just below the first slew
    (0.1, 0.1 * (1 + 1e-9), "index_2"),      # just past the last load
    (0.1, 0.001 * (1 - 1e-9), "index_2"),    # just below the first load
    (2.0, 0.01, "index_1"),
    (0.1, -0.01, "index_2"),
    (float("nan"), 0.01, "index_1"),
    (0.1, float("inf"), "index_2"),
])
def test_outside_raises(table, x1, x2, axis):
    with pytest.raises(OutOfGrid, match=axis):
        table.lookup(x1, x2)


@pytest.mark.parametrize("i1, i2, values", [
    (I1, I2, [row[:2] for row in V]),            # values narrower than index_2
    (I1[:2], I2, V),                             # values taller than index_1
    ([0.01, 0.01, 1.0], I2, V),                  # repeated index value
    (I1, [0.1, 0.01, 0.001], V),                 # decreasing index
    ([0.01], I2, [V[0]]),                        # a single point
    ([0.01, float("nan"), 1.0], I2, V),          # NaN in an index
])
def test_garbled_table_raises(i1, i2, values):
    with pytest.raises(ValueError):
        Table(i1, i2, values)


def test_nan_value_raises():
    values = np.array(V)
    values[1, 1] = np.nan
    with pytest.raises(ValueError):
        Table(I1, I2, values)

"""Two-port figures: gain, match in band and stability from a known network."""
import numpy as np
import pytest

from moiety import twoport


class Sweep:
    """An sp plot as the raw reader gives it: frequency and the four S-parameters."""

    def __init__(self, frequency, s):
        self.frequency = frequency
        self.vectors = {f"s_{row + 1}_{column + 1}": s[:, row, column] for row in (0, 1) for column in (0, 1)}

    def __getitem__(self, name):
        return self.vectors[name]


def attenuator(frequency, s21=0.5, s11=0.1):
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = s11
    s[:, 1, 0] = s[:, 0, 1] = s21
    return s


GRID = np.linspace(2.0e9, 3.0e9, 501)


def test_known_attenuator():
    print("a symmetric 6 dB pad with a -20 dB match")
    figures = twoport.figures(twoport.network(Sweep(GRID, attenuator(GRID))))
    assert figures["s21_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)
    assert figures["s11_max_db"] == pytest.approx(-20, abs=1e-9)
    assert figures["s22_db"] == pytest.approx(-20, abs=1e-9)
    delta = 0.1 * 0.1 - 0.5 * 0.5
    k = (1 - 0.01 - 0.01 + delta ** 2) / (2 * 0.25)
    assert figures["k_min"] == pytest.approx(k, rel=1e-9)
    assert figures["k_min"] > 1


@pytest.mark.parametrize("edge", [2.402e9, 2.48e9])
def test_worst_match_at_either_band_edge(edge):
    print(f"the worst S11 at {edge / 1e9:.3f} GHz, inside the band")
    s = attenuator(GRID)
    s[np.argmin(abs(GRID - edge)), 0, 0] = 0.5
    s[np.argmin(abs(GRID - 2.6e9)), 0, 0] = 0.9
    figures = twoport.figures(twoport.network(Sweep(GRID, s)))
    assert figures["s11_max_db"] == pytest.approx(20 * np.log10(0.5), abs=1e-9)


@pytest.mark.parametrize("where", [2.1e9, 2.9e9])
def test_lowest_k_anywhere_in_the_sweep(where):
    print(f"a gain peak at {where / 1e9:.1f} GHz sets the lowest K")
    s = attenuator(GRID)
    s[np.argmin(abs(GRID - where)), 1, 0] = 0.99
    figures = twoport.figures(twoport.network(Sweep(GRID, s)))
    delta = 0.1 * 0.1 - 0.99 * 0.5
    assert figures["k_min_ghz"] == pytest.approx(where / 1e9, abs=2e-3)
    assert figures["k_min"] == pytest.approx((1 - 0.02 + delta ** 2) / (2 * 0.99 * 0.5), rel=1e-9)


def test_sweep_missing_the_band_fails():
    print("a sweep from 2.5 GHz up misses the band")
    grid = np.linspace(2.5e9, 3.0e9, 11)
    with pytest.raises(ValueError, match="misses"):
        twoport.figures(twoport.network(Sweep(grid, attenuator(grid))))

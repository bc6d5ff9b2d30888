"""The sweep decks' shared control files, run in ngspice on curves with known answers."""
import math
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from moiety.compression import compression_point

DECK = Path(__file__).parent / "cases" / "levels.sp"
NAMES = ("placed", "crossing", "short", "single", "flat", "flat_found", "falling", "rising", "beyond")

# the Rapp curve of tests/cases/sweep_curve.ctl: 20 dB of gain, output 10 dBm where the input reaches -10 dBm
GAIN_DB = 20.0


def rapp_gain(pin_dbm):
    return GAIN_DB - 10 * np.log10(1 + 10 ** ((np.asarray(pin_dbm) + 10) / 10))


def rapp_point(drop_db):
    return 10 * math.log10(10 ** (drop_db / 10) - 1) - 10


@pytest.fixture(scope="module")
def echoed():
    """Run the deck once, one thread; a missing ngspice fails the tests."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the control files cannot be checked")
    print(f"levels: running ngspice on {DECK}")
    run = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True, timeout=120,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    assert "error" not in run.stdout.lower() + run.stderr.lower(), run.stdout + run.stderr
    lines = {}
    for line in run.stdout.splitlines():
        name, sep, values = line.strip().strip("\"").partition(" = ")
        if sep and name in NAMES:
            lines[name] = [float(value) for value in values.split()]
    assert set(lines) == set(NAMES), run.stdout
    return lines


def test_levels_are_placed_around_the_known_points(echoed):
    # The probe gives 0 dBm if linear, so it sits at -20 dBm, and one fine step follows it. The 1 dB pair
    # starts 1 dB below its point and the 3 dB pair 0.25 dB below its own, with the way between them halved
    # because it is longer than a coarse step. The last level lies 2 dB past the 3 dB point.
    one, three = rapp_point(1), rapp_point(3)
    assert one == pytest.approx(-15.868, abs=1e-3) and three == pytest.approx(-10.021, abs=1e-3)
    crossing = echoed["crossing"][0]
    assert crossing == pytest.approx(three, abs=0.05)
    middle = (one + 0.5 + three - 0.25) / 2
    expected = [-60, -20, -18.5, one - 1, one + 0.5, middle, three - 0.25, three + 1.25, crossing + 2]
    assert echoed["placed"] == pytest.approx(expected, abs=2e-3)


def test_placed_levels_meet_the_sweep_rows(echoed):
    # As compress sees them, without the probe: both points bracketed 1.5 dB apart, 1.9 dB or more inside.
    levels = np.array(echoed["placed"][:1] + echoed["placed"][2:])
    gain = rapp_gain(levels)
    pin1, _ = compression_point(levels, levels + gain, 1.0, max_step_db=1.51)
    pin3, _ = compression_point(levels, levels + gain, 3.0, max_step_db=1.51)
    print(f"levels: 1 dB point {pin1:.3f} dBm, 3 dB point {pin3:.3f} dBm")
    assert pin1 - levels[1] > 1.9
    assert levels[-1] - pin3 > 1.9


def test_steps_widen_when_too_few_levels_remain(echoed):
    # With one level fewer, the way to the 3 dB pair is taken in one step, longer than a coarse step.
    one, three = rapp_point(1), rapp_point(3)
    short = echoed["short"]
    expected = [-60, -20, -18.5, one - 1, one + 0.5, three - 0.25, three + 1.25, echoed["crossing"][0] + 2]
    assert short == pytest.approx(expected, abs=2e-3)
    assert short[5] - short[4] > 4.5


def test_one_point_with_a_long_lead(echoed):
    # The way to the first fine step is longer than a coarse step, so it is halved, and three fine steps
    # cover the 2.5 dB below the 3 dB point and pass it. The last level is the smallest step further.
    three = rapp_point(3)
    middle = (-18.5 + three - 2.5) / 2
    expected = [-60, -20, -18.5, middle, three - 2.5, three - 1, three + 0.5, three + 1]
    assert echoed["single"] == pytest.approx(expected, abs=2e-3)


def test_flat_gain_is_walked_in_coarse_steps_and_not_found(echoed):
    assert echoed["flat"] == pytest.approx([-60, -20, -15.5, -11, -6.5, -2, 2.5, 7, 11.5])
    assert echoed["flat_found"] == [0]


def test_falling_crossing_is_interpolated(echoed):
    # 18.9 dB lies a fifth of the way from level 2 (19 dB, -13 dBm) to level 3 (18.5 dB, -11.5 dBm).
    found, pin, other = echoed["falling"]
    assert found == 1
    assert pin == pytest.approx(-12.7)
    assert other == pytest.approx(7.2)


def test_rising_curve_through_its_negative(echoed):
    # The output reaches 9.2 dBm a fifth of the way from level 4 (9 dBm out) to level 5 (10 dBm out).
    found, pin, other = echoed["rising"]
    assert found == 1
    assert pin == pytest.approx(-9.7)
    assert other == pytest.approx(9.2)


def test_a_target_beyond_the_levels_is_not_found(echoed):
    assert echoed["beyond"] == [0]

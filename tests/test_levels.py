"""The sweep decks' shared control files, run in ngspice on curves with known answers."""
import os
import shutil
import subprocess
from pathlib import Path

import pytest

DECK = Path(__file__).parent / "cases" / "levels.sp"


@pytest.fixture(scope="module")
def echoed():
    """Run the deck once, one thread; a missing ngspice fails the tests."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH; the control files cannot be checked")
    run = subprocess.run(["ngspice", "-b", str(DECK)], capture_output=True, text=True, timeout=120,
                         env={**os.environ, "OMP_NUM_THREADS": "1"})
    assert run.returncode == 0, run.stdout + run.stderr
    lines = {}
    for line in run.stdout.splitlines():
        name, sep, values = line.strip().strip("\"").partition(" = ")
        if sep and name in ("placed", "falling", "rising", "beyond"):
            lines[name] = [float(value) for value in values.split()]
    assert set(lines) == {"placed", "falling", "rising", "beyond"}, run.stdout
    return lines


def test_levels_are_placed_around_the_middle(echoed):
    # The middle level gives 10 dBm at 20 dB of gain, so it sits at -10 dBm, with 1.5 dB steps either side.
    assert echoed["placed"] == pytest.approx([-30, -14.5, -13, -11.5, -10, -8.5, -7, -5.5])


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

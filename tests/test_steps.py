"""Power steps: the slices of each step, and the spacing of their outputs."""
import pytest

from moiety import steps


def test_slices_of_each_step():
    print("thermometer slices from the base step up")
    assert steps.slices_on(0) == []
    assert steps.slices_on(1) == [1]
    assert steps.slices_on(3) == [1, 2, 3]
    with pytest.raises(ValueError):
        steps.slices_on(4)


def test_spacing_in_either_order():
    print("the same outputs given full step first and lowest first")
    outputs = {3: 11.5, 2: 7.5, 1: 1.5, 0: -4.8}
    expected = [6.3, 6.0, 4.0]
    assert steps.spacing_db(outputs) == pytest.approx(expected)
    assert steps.spacing_db(dict(sorted(outputs.items()))) == pytest.approx(expected)


def test_a_step_out_of_order_gives_a_negative_spacing():
    print("a lower step above the next")
    assert steps.spacing_db({0: 2.0, 1: 1.0})[0] == pytest.approx(-1.0)


@pytest.mark.parametrize("outputs", [{}, {0: 1.0}, {0: 1.0, 2: 5.0}, {1: 1.0, 2: 5.0}])
def test_missing_steps_fail(outputs):
    print(f"steps {sorted(outputs)} leave a gap")
    with pytest.raises(ValueError):
        steps.spacing_db(outputs)

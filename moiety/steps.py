"""Power steps: which slices each step turns on, and the spacing of their outputs."""

SLICES = (1, 2, 3)


def slices_on(step):
    """Slices on at a step: the step pins 1 to step are high, and the base slice is always on."""
    if step not in (0, *SLICES):
        raise ValueError(f"no step {step!r}; the steps are 0 to {SLICES[-1]}")
    return [number for number in SLICES if number <= step]


def spacing_db(pout_dbm):
    """Each step's output over the next lower step's, from step 1 up, given outputs keyed by step."""
    steps = sorted(pout_dbm)
    if steps != list(range(len(steps))) or len(steps) < 2:
        raise ValueError(f"need the outputs of steps 0 to N, got steps {steps}")
    return [float(pout_dbm[step] - pout_dbm[step - 1]) for step in steps[1:]]

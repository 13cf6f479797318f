"""Plot helper tests"""

import pytest

import analytic  # noqa: F401  (puts the working tree on the path)
from juleq import measure, plots


def test_input_steps_bracket_the_inband_point():
    steps = plots.input_steps()
    print("inputs (mV):", [round(step * 1e3, 2) for step in steps])
    assert len(steps) == 17
    assert steps[0] == pytest.approx(4e-3) and steps[-1] == pytest.approx(4e-3 * 10 ** (32 / 20))
    assert steps[0] < 41e-3 / 10 < 41e-3 * 2 < steps[-1]
    assert all(measure.db(high / low) == pytest.approx(2.0) for low, high in zip(steps, steps[1:]))


@pytest.mark.parametrize("arguments", [dict(first=0), dict(step_db=-2), dict(count=1)])
def test_input_steps_refuse_an_empty_or_falling_sweep(arguments):
    with pytest.raises(ValueError):
        plots.input_steps(**arguments)


import numpy as np
import pytest

from reuref import checks


class OwnError(ValueError):
    pass


def test_finite_gives_floats():
    assert checks.finite([1, 2.5], "values").tolist() == [1.0, 2.5]
    assert checks.finite(np.array([[3]]), "values").dtype == float


@pytest.mark.parametrize("values", [[], [1.0, np.nan], [np.inf], ["one"], [[1, 2], [3]]])
def test_finite_refuses_bad_values_with_the_callers_error(values):
    with pytest.raises(OwnError, match="tails"):
        checks.finite(values, "tails", OwnError)

import pytest

from measure import MeasureError, largest_esr_kohm


def test_margin_of_five():
    assert largest_esr_kohm(678.2) == pytest.approx(135.64)
    assert largest_esr_kohm(678.2, margin=2.5) == pytest.approx(271.28)


@pytest.mark.parametrize("value", [-120.0, 0.0])
def test_no_negative_resistance_fails(value):
    with pytest.raises(MeasureError, match="starts no crystal"):
        largest_esr_kohm(value)


@pytest.mark.parametrize("value", [float("nan"), "none"])
def test_garbled_figure_fails(value):
    with pytest.raises(MeasureError, match="not a number"):
        largest_esr_kohm(value)


def test_margin_must_be_positive():
    with pytest.raises(MeasureError, match="margin"):
        largest_esr_kohm(678.2, margin=0)

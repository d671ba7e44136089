# ============================================================================
# test_params.py  string parameter parsing
# ============================================================================
import pytest

from poshcells import params
from poshcells.params import ParameterError

GRID = 0.005
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


# ----------------------------------------------------------------------------
# Lengths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, microns", [
    ("2u", 2.0),
    ("450n", 0.45),
    ("0.45u", 0.45),
    (".5u", 0.5),
    ("1e-1u", 0.1),
    ("5n", 0.005),
    ("0.455u", 0.455),
    (" 2u ", 2.0),
])
def test_length_accepted(text, microns):
    assert params.length("w", text, GRID) == pytest.approx(microns, abs=1e-9)


@pytest.mark.parametrize("text, fragment", [
    ("2", "is not a length"),
    ("2um", "is not a length"),
    ("2U", "is not a length"),
    ("-2u", "is not a length"),
    ("abc", "is not a length"),
    ("", "is not a length"),
    ("0.4512u", "grid"),
    ("2.5n", "grid"),
])
def test_length_refused(text, fragment):
    with pytest.raises(ParameterError) as caught:
        params.length("w", text, GRID)
    assert fragment in str(caught.value)
    assert "w" in str(caught.value)


@pytest.mark.parametrize("value", [None, 2.0, 2])
def test_length_not_a_string(value):
    with pytest.raises(ParameterError, match="must be a string"):
        params.length("l", value, GRID)


def test_length_overflow():
    with pytest.raises(ParameterError, match="1e400u"):
        params.length("l", "1e400u", GRID)


# ----------------------------------------------------------------------------
# Counts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [("1", 1), ("2", 2), ("64", 64), (" 3 ", 3)])
def test_count_accepted(text, value):
    assert params.count("fingers", text) == value


@pytest.mark.parametrize("text, fragment", [
    ("0", "outside 1 to 64"),
    ("65", "outside 1 to 64"),
    ("2.5", "not a whole number"),
    ("two", "not a whole number"),
    ("-1", "not a whole number"),
    ("", "not a whole number"),
])
def test_count_refused(text, fragment):
    with pytest.raises(ParameterError) as caught:
        params.count("fingers", text)
    assert fragment in str(caught.value)
    assert "fingers" in str(caught.value)


@pytest.mark.parametrize("value", [None, 2, 2.0])
def test_count_not_a_string(value):
    with pytest.raises(ParameterError, match="not a whole number"):
        params.count("fingers", value)


@pytest.mark.parametrize("text, good", [("1", False), ("2", True), ("16", True), ("17", False)])
def test_count_bounds(text, good):
    if good:
        assert params.count("sites", text, 2, 16) == int(text)
    else:
        with pytest.raises(ParameterError, match="outside 2 to 16"):
            params.count("sites", text, 2, 16)


# ----------------------------------------------------------------------------
# Choices
# ----------------------------------------------------------------------------

def test_choice_accepted():
    assert params.choice("device", "sg13_hv_pmos", DEVICES) == "sg13_hv_pmos"


@pytest.mark.parametrize("text", ["sg13_hv_nfet", "SG13_HV_NMOS", "", None])
def test_choice_refused(text):
    with pytest.raises(ParameterError) as caught:
        params.choice("device", text, DEVICES)
    assert "device" in str(caught.value)
    assert "sg13_hv_nmos" in str(caught.value)

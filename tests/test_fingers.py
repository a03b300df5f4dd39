import pytest

from gavia.fingers import NetlistError, merge

CASE = "tests/cases/fingers.spice"


def devices(lines):
    return {line.split()[0]: line.split() for line in lines if line[:1] in "XC"}


def params(fields):
    return dict(item.split("=", 1) for item in fields if "=" in item)


def test_fingers_with_swapped_ends_merge_into_one_device():
    _, body, _ = merge(open(CASE).readlines())
    found = devices(body)
    merged = params(found["X0"])
    assert merged["ng"] == "2"
    assert float(merged["w"]) == pytest.approx(4e-6)
    # X1 has its drain on mid, so its ad counts as the merged device's as
    assert float(merged["ad"]) == pytest.approx(2e-12)
    assert float(merged["as"]) == pytest.approx(5e-12)
    assert "X1" not in found


def test_other_length_stays_apart_and_pmos_pair_merges():
    _, body, _ = merge(open(CASE).readlines())
    found = devices(body)
    assert params(found["X2"])["ng"] == "1"
    assert params(found["X4"])["ng"] == "2"
    assert float(params(found["X4"])["w"]) == pytest.approx(8e-6)
    assert "X5" not in found


def test_shorted_dummy_dropped_resistor_kept_capacitors_summed():
    _, body, _ = merge(open(CASE).readlines())
    found = devices(body)
    assert "X3" not in found
    assert found["X6"][-3:] == ["rsil", "l=10u", "w=1u"]
    assert float(found["Cw0"][3]) == pytest.approx(3.5e-15)
    assert "Cw1" not in found
    assert float(found["Cw2"][3]) == pytest.approx(3e-16)


def test_missing_width_fails():
    lines = open(CASE).readlines()
    lines[2] = lines[2].replace(" w=2u", "")
    with pytest.raises(NetlistError):
        merge(lines)


def test_missing_ends_fails():
    lines = [line for line in open(CASE).readlines() if not line.startswith(".ends")]
    with pytest.raises(NetlistError):
        merge(lines)


def test_garbled_value_fails():
    lines = open(CASE).readlines()
    lines[2] = lines[2].replace("ad=1p", "ad=1q")
    with pytest.raises(NetlistError):
        merge(lines)

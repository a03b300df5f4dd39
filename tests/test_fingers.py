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


CHAIN = "tests/cases/resistor_chain.spice"


def resistors(lines):
    return {fields[0]: fields for fields in (line.split() for line in lines)
            if len(fields) > 4 and fields[4] in ("rsil", "rppd", "rhigh")}


def capacitance(lines):
    return sum(float(line.split()[3]) for line in lines if line.startswith("C"))


def test_rsil_chain_becomes_four_sections_with_its_end_resistance():
    _, body, _ = merge(open(CHAIN).readlines())
    found = resistors(body)
    sections = [found[name] for name in ("X0", "X1", "X2", "X3")]
    assert "X4" not in found and "X5" not in found
    # six segments into four: the two joints that go add their end resistance
    for fields in sections:
        assert float(params(fields)["l"]) == pytest.approx(6 * 47e-6 / 4)
        assert float(params(fields)["rzspec"]) == pytest.approx(4.5e-6 * 6 / 4)
    nets = [net for fields in sections for net in fields[1:3]]
    assert nets.count("A") == 1 and nets.count("mid") == 1
    assert not {"j1", "j2", "j3", "j4", "j5"} & set(nets)


def test_wider_segment_and_device_terminal_stop_a_chain():
    _, body, _ = merge(open(CHAIN).readlines())
    found = resistors(body)
    assert found["X6"][1:3] == ["mid", "B"]
    assert params(found["X6"])["w"] == "2u"


def test_two_segment_chain_keeps_its_joint_and_wiring_is_kept():
    lines = open(CHAIN).readlines()
    _, body, _ = merge(lines)
    found = resistors(body)
    assert found["X8"][1:3] == ["B", "k1"] and found["X9"][1:3] == ["k1", "OUT"]
    assert capacitance(body) == pytest.approx(capacitance(lines[2:]))


def test_joint_wiring_goes_to_the_section_nodes():
    _, body, _ = merge(open(CHAIN).readlines())
    nets = {net for line in body if line.startswith("C") for net in line.split()[1:3]}
    assert not {"j1", "j2", "j3", "j4", "j5"} & nets
    assert {"X0_section1", "X0_section2", "X0_section3", "k1"} <= nets

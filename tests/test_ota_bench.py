import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from gavia import ota_bench, spice
from gavia.ota_bench import LoopError

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = (CASES / "cmfb_break.spice").read_text()

FREQUENCY = np.logspace(1, 10, 361)

DECK = """ota loop gain
vdd avdd 0 1.2
vcm vcm 0 dc 0.6 ac 0
vacp acp 0 dc 0 ac 0.5
xota op on vcm avdd 0 amp_schematic
.control
op
foreach code 8 60
alter @vacp[acmag] = 0.5
ac dec 40 10 10g
print v(op)
end
.endc
.end
"""


def write_runs(folder, load_voltage, return_voltage, load_current, return_current, frequency=FREQUENCY):
    """Two wrdata files of an ac run, each with the load side's vector first."""
    paths = []
    for name, first, second in (("voltage", load_voltage, return_voltage), ("current", load_current, return_current)):
        rows = [f"{f:.10e} {a.real:.10e} {a.imag:.10e} {f:.10e} {b.real:.10e} {b.imag:.10e}"
                for f, a, b in zip(frequency, first, second)]
        path = Path(folder) / f"{name}.txt"
        path.write_text("\n".join(rows) + "\n")
        paths.append(path)
    return paths


def injected(forward, source, load):
    """Both runs at a break between a Thevenin return side (v = -forward * v_load + source * i_in) and a load."""
    load_voltage = 1 / (1 + forward + source / load)
    return_voltage = load_voltage - 1
    node = 1 / (1 / load + (1 + forward) / source)
    load_current = node / load
    return_current = load_current - 1
    return load_voltage, return_voltage, load_current, return_current


def two_pole(frequency, gain=1000.0, first=1e4, second=3e7):
    s = 2j * np.pi * frequency
    return gain / ((1 + s / (2 * np.pi * first)) * (1 + s / (2 * np.pi * second)))


def known_margins(gain=1000.0, first=1e4, second=3e7):
    # |T| = 1 is a quadratic in the square of the frequency
    a, b = 1 / first**2, 1 / second**2
    roots = np.roots([a * b, a + b, 1 - gain**2])
    crossing = math.sqrt(max(root.real for root in roots))
    return 20 * math.log10(gain), crossing, 180 - math.degrees(math.atan(crossing / first) + math.atan(crossing / second))


# middlebrook combination

def test_double_injection_recovers_the_loop_behind_both_impedances(tmp_path):
    s = 2j * np.pi * FREQUENCY
    forward = two_pole(FREQUENCY)
    source = 20e3 + 1 / (1 / 150e3 + s * 0.2e-12)
    load = 1 / (s * 15e-15)
    paths = write_runs(tmp_path, *injected(forward, source, load))
    frequency, gain = ota_bench.loop_gain(*paths)
    truth = forward * load / (load + source)
    assert frequency == pytest.approx(FREQUENCY)
    assert np.allclose(gain, truth, rtol=1e-5, atol=0)

    # the voltage run alone reads the loop high where the load's impedance falls
    load_voltage, return_voltage, _, _ = injected(forward, source, load)
    voltage_only = -return_voltage / load_voltage
    assert np.max(np.abs(voltage_only / truth - 1)) > 1.0


def test_swapped_sides_or_sign_read_wrong(tmp_path):
    s = 2j * np.pi * FREQUENCY
    forward = two_pole(FREQUENCY)
    source = 20e3 + 1 / (1 / 150e3 + s * 0.2e-12)
    load = 1 / (s * 15e-15)
    truth = forward * load / (load + source)
    load_voltage, return_voltage, load_current, return_current = injected(forward, source, load)

    swapped = write_runs(tmp_path, return_voltage, load_voltage, return_current, load_current)
    _, gain = ota_bench.loop_gain(*swapped)
    assert np.max(np.abs(gain / truth - 1)) > 0.5

    flipped = write_runs(tmp_path, load_voltage, return_voltage, load_current, -return_current)
    _, gain = ota_bench.loop_gain(*flipped)
    assert np.max(np.abs(gain / truth - 1)) > 0.5

    doubled = write_runs(tmp_path, load_voltage, return_voltage, 2 * load_current, return_current)
    _, gain = ota_bench.loop_gain(*doubled)
    assert np.max(np.abs(gain / truth - 1)) > 0.1


def test_ideal_load_side_leaves_the_voltage_ratio():
    voltage_ratio = np.array([100.0, 3 - 4j, 0.2j])
    assert ota_bench.middlebrook(voltage_ratio, np.full(3, 1e15)) == pytest.approx(voltage_ratio, rel=1e-12)


# crossing and margin

def test_two_pole_margins():
    dc_db, crossing, margin = ota_bench.margins(FREQUENCY, two_pole(FREQUENCY))
    known_dc, known_crossing, known_margin = known_margins()
    assert dc_db == pytest.approx(known_dc, abs=1e-3)
    assert crossing == pytest.approx(known_crossing, rel=5e-3)
    assert margin == pytest.approx(known_margin, abs=0.3)


def test_margins_tell_a_factor_of_two():
    _, crossing, margin = ota_bench.margins(FREQUENCY, 2 * two_pole(FREQUENCY))
    _, known_crossing, known_margin = known_margins()
    assert crossing > 1.5 * known_crossing
    assert margin < known_margin - 5


def test_second_crossing_with_less_margin_is_taken():
    s = 2j * np.pi * FREQUENCY
    resonance = 2 * np.pi * 1e9
    # an inverted band-pass peak at 1 GHz lifts the loop through 0 dB again, near -180 degrees
    peaked = two_pole(FREQUENCY, second=3e8) - 3 * s * resonance / 5 / (s**2 + s * resonance / 5 + resonance**2)
    _, first_crossing, margin = ota_bench.margins(FREQUENCY, peaked)
    below = FREQUENCY < 2e8
    alone = ota_bench.margins(FREQUENCY[below], peaked[below])
    assert first_crossing == pytest.approx(alone[1], rel=1e-9)
    assert margin < alone[2] - 30


def test_right_half_plane_pair_reads_the_angle_from_minus_one():
    s = 2j * np.pi * FREQUENCY
    pair = 2 * np.pi * 3.3e5
    # an all-pass of a right-half-plane pole pair and its mirror zeros adds 360 degrees of lead
    lead = (s**2 + s * pair / 3 + pair**2) / (s**2 - s * pair / 3 + pair**2)
    _, crossing, margin = ota_bench.margins(FREQUENCY, two_pole(FREQUENCY) * lead)
    _, known_crossing, known_margin = known_margins()
    at = 2j * np.pi * known_crossing
    residue = math.degrees(np.angle((at**2 + at * pair / 3 + pair**2) / (at**2 - at * pair / 3 + pair**2)))
    assert crossing == pytest.approx(known_crossing, rel=5e-3)
    assert margin == pytest.approx(known_margin + residue, abs=0.3)


def test_positive_feedback_fails():
    with pytest.raises(LoopError, match="not negative feedback"):
        ota_bench.margins(FREQUENCY, -two_pole(FREQUENCY))


def test_loop_that_never_crosses_fails():
    with pytest.raises(LoopError, match="never crosses"):
        ota_bench.margins(FREQUENCY, 0.5 * two_pole(FREQUENCY) / 1000)
    with pytest.raises(LoopError, match="end of the sweep"):
        ota_bench.margins(FREQUENCY[:100], two_pole(FREQUENCY[:100]))


def test_worst_takes_each_lowest_in_either_order():
    first = (70.6, 41.7e6, 53.5)
    second = (68.2, 42.6e6, 51.1)
    assert ota_bench.worst([first, second]) == (68.2, 41.7e6, 51.1)
    assert ota_bench.worst([second, first]) == (68.2, 41.7e6, 51.1)
    with pytest.raises(LoopError):
        ota_bench.worst([])


# wrdata input

def test_missing_file_fails(tmp_path):
    paths = write_runs(tmp_path, *injected(two_pole(FREQUENCY), 1e3, 1e9))
    with pytest.raises(LoopError, match="no such file"):
        ota_bench.loop_gain(paths[0], tmp_path / "absent.txt")


def test_garbled_file_fails(tmp_path):
    paths = write_runs(tmp_path, *injected(two_pole(FREQUENCY), 1e3, 1e9))
    lines = paths[1].read_text().split("\n")
    lines[7] = "Error: no such vector i(vcmfb_x)"
    paths[1].write_text("\n".join(lines))
    with pytest.raises(LoopError, match="not ngspice wrdata"):
        ota_bench.loop_gain(*paths)


def test_short_row_and_nan_fail(tmp_path):
    paths = write_runs(tmp_path, *injected(two_pole(FREQUENCY), 1e3, 1e9))
    text = paths[0].read_text()
    paths[0].write_text(text.replace(text.split("\n")[3], " ".join(text.split("\n")[3].split()[:3])))
    with pytest.raises(LoopError, match="columns"):
        ota_bench.loop_gain(*paths)
    lines = text.split("\n")
    words = lines[3].split()
    words[4] = "nan"
    lines[3] = " ".join(words)
    paths[0].write_text("\n".join(lines))
    with pytest.raises(LoopError, match="finite"):
        ota_bench.loop_gain(*paths)


def test_runs_on_other_frequencies_fail(tmp_path):
    runs = injected(two_pole(FREQUENCY), 1e3, 1e9)
    voltage, _ = write_runs(tmp_path, *runs)
    shifted = tmp_path / "shifted"
    shifted.mkdir()
    _, current = write_runs(shifted, *runs, frequency=FREQUENCY * 1.01)
    with pytest.raises(LoopError, match="different frequencies"):
        ota_bench.loop_gain(voltage, current)


# netlist break

def test_break_in_a_schematic_line():
    lines, device, ports = ota_bench.broken_cell(ota_bench.subckt(NETLIST, "amp_schematic"), "amp_schematic", "amp_cmbreak")
    assert device == "xnc1"
    assert ports == 5
    assert lines[0] == ".subckt amp_cmbreak OUTP OUTN VCM AVDD AVSS cms cmfb_gate"
    assert "xnc1 cmc cmfb_gate cmt AVSS sg13_lv_nmos w=8u l=1u ng=2" in lines
    assert "xnc2 cmo VCM cmt AVSS sg13_lv_nmos w=8u l=1u ng=2" in lines
    assert "xrsp OUTP cms AVSS rppd w=0.5u l=290u b=0" in lines
    assert lines[-1] == ".ends amp_cmbreak"


def test_break_in_an_extracted_line_with_drain_and_source_swapped():
    original = ota_bench.subckt(NETLIST, "amp_extracted")
    lines, device, _ = ota_bench.broken_cell(original, "amp_extracted", "amp_cmbreak")
    assert device == "X18"
    assert lines[0] == ".subckt amp_cmbreak OUTP OUTN VCM AVDD AVSS cms cmfb_gate params: trim=0"
    assert lines[2].startswith("X18 cmt cmfb_gate cmc AVSS sg13_lv_nmos ad=2.72e-12")
    changed = [(old, new) for old, new in zip(original, lines) if old != new]
    assert len(changed) == 2
    assert "Cw297 cmc cms 2.15265e-15" in lines
    assert lines[-1] == ".ends"


@pytest.mark.parametrize("cell, message", [
    ("amp_twice", "2 MOS"),
    ("amp_elsewhere", "0 MOS"),
    ("amp_unsensed", "no net cms"),
])
def test_break_needs_exactly_one_sense_device(cell, message):
    with pytest.raises(LoopError, match=message):
        ota_bench.broken_cell(ota_bench.subckt(NETLIST, cell), cell, "amp_cmbreak")


def test_missing_cell_fails():
    with pytest.raises(LoopError, match="0 times"):
        ota_bench.subckt(NETLIST, "ota2")


# variant deck

def test_variant_replaces_the_instance_and_adds_the_runs():
    text, labels, device = ota_bench.variant(DECK, NETLIST, "amp_schematic")
    lines = text.split("\n")
    assert device == "xnc1"
    assert "xota op on vcm avdd 0 cmfb_y cmfb_x amp_schematic_cmbreak" in lines
    assert lines.index(".subckt amp_schematic_cmbreak OUTP OUTN VCM AVDD AVSS cms cmfb_gate") < lines.index(".control")
    assert labels == [("code8", "_8"), ("code60", "_60")]
    control = lines[lines.index(".control"):]
    assert "ac dec 40 10 10g" in control
    assert "print v(op)" not in control
    # every ac source of the deck is off after the deck's own settings, before the first run
    first = control.index("ac dec 40 10 10g")
    assert {"alter @vcm[acmag] = 0", "alter @vacp[acmag] = 0"} <= set(control[control.index("alter @vacp[acmag] = 0.5"):first])
    assert "wrdata cmfb_current_{$code}.txt i(vcmfb_x) i(vcmfb_y)" in control
    assert control[-4:] == ["end", ".endc", ".end", ""]


@pytest.mark.parametrize("change, message", [
    (lambda deck: deck.replace("xota op on vcm avdd 0 amp_schematic", "xamp op on vcm avdd 0 amp_schematic"), "0 lines"),
    (lambda deck: deck.replace("xota op on vcm avdd 0 amp_schematic", "xota op on vcm avdd 0 amp_schematic\nxota q"), "2 lines"),
    (lambda deck: deck.replace("xota op on vcm avdd 0 amp_schematic", "xota op on vcm avdd amp_schematic"), "4 nodes"),
    (lambda deck: deck.replace("xota op on vcm avdd 0 amp_schematic", "xota op on vcm avdd 0 amp_extracted"), "not amp_schematic"),
    (lambda deck: deck.replace("ac dec 40 10 10g", "tran 1n 1u"), "no ac analysis"),
    (lambda deck: deck.replace(".endc\n", ""), "control"),
    (lambda deck: deck.replace("vdd avdd 0 1.2", "vdd avdd 0 1.2\nrload avdd cmfb_x 1k"), "cmfb_x"),
])
def test_variant_fails_on_a_deck_it_cannot_read(change, message):
    with pytest.raises(LoopError, match=message):
        ota_bench.variant(change(DECK), NETLIST, "amp_schematic")


# known loop in ngspice

def source_impedance_truth(frequency, load):
    s = 2j * np.pi * frequency
    forward = 1e-3 * 100e3 / (1 + s * 100e3 * 1e-12)
    capacitor = 1 / (s * load)
    return forward * capacitor / (capacitor + forward / 1e-3 + 10e3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_loop_behind_a_source_impedance(tmp_path):
    text, labels = ota_bench.with_probe((CASES / "source_impedance_loop.sp").read_text())
    assert labels == [("load1", "_1"), ("load4", "_4")]
    (tmp_path / "loop.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout[-2000:]

    results = []
    for (_, suffix), load in zip(labels, (1e-12, 4e-12)):
        frequency, gain = ota_bench.loop_gain(tmp_path / f"cmfb_voltage{suffix}.txt", tmp_path / f"cmfb_current{suffix}.txt")
        truth = source_impedance_truth(frequency, load)
        assert np.allclose(gain, truth, rtol=1e-5, atol=0)

        measured = ota_bench.margins(frequency, gain)
        known = ota_bench.margins(frequency, truth)
        assert measured == pytest.approx(known, rel=1e-4)
        results.append(measured)

        # the voltage run alone never brings this loop down through 0 dB
        _, load_voltage, return_voltage = ota_bench.read_complex(tmp_path / f"cmfb_voltage{suffix}.txt")
        with pytest.raises(LoopError, match="end of the sweep"):
            ota_bench.margins(frequency, -return_voltage / load_voltage)

    # each pass of the deck's loop is a run of its own
    assert abs(results[1][2] - results[0][2]) > 5


# bench

def signoff_files(folder, monkeypatch, cell):
    header = folder / "header.spice"
    header.write_text("* no models\n")
    netlist = folder / "cells.spice"
    netlist.write_text(NETLIST)
    deck = folder / "deck.sp"
    deck.write_text(DECK.replace("amp_schematic", cell))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    return deck


def test_bench_without_a_sense_device_prints_nothing(tmp_path, monkeypatch, capsys):
    deck = signoff_files(tmp_path, monkeypatch, "amp_twice")
    assert ota_bench.main([str(deck), "amp_twice", "--folder", str(tmp_path)]) == 1
    out, error = capsys.readouterr()
    assert out == ""
    assert "2 MOS" in error


def test_bench_outside_signoff_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert ota_bench.main([str(CASES / "source_impedance_loop.sp"), "amp", "--folder", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_missed_measure_fails_the_run(tmp_path):
    deck = "\n".join(["missed crossing", "v1 a 0 dc 0 ac 1", "r1 a b 1k", "c1 b 0 1n", ".control", "set num_threads=1",
                      "ac dec 2 1k 1meg", "meas ac cross when vdb(b)=-100", ".endc", ".end", ""])
    with pytest.raises(LoopError, match="cross"):
        ota_bench.run(deck, tmp_path, "missed")


@pytest.mark.parametrize("cell", ["ota1", "ota2"])
def test_project_decks_break_at_their_sense_gate(cell):
    root = Path(__file__).resolve().parents[1]
    text = spice.body(root / "bench" / f"{cell}.sp", spice.leaves())
    probed, labels, device = ota_bench.variant(text, (root / "circuit" / f"{cell}.spice").read_text(), cell)
    assert device == "xnc1"
    assert labels
    assert f"{cell}_cmbreak" in probed

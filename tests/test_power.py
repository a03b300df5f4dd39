import pytest

from gavia import power


def write(folder, log_text, report_text):
    (folder / "run.log").write_text(log_text)
    report = folder / "power.txt"
    report.write_text(report_text)
    return report


REPORT = "vcd          1597\nunannotated     0\nlogic_mw = 1.0130\n"


def test_sum_of_analog_and_logic(tmp_path, capsys):
    report = write(tmp_path, "tran1.analog_mw = 1.500000e+00\n", REPORT)
    assert power.main([str(tmp_path), str(report)]) == 0
    out = capsys.readouterr().out
    assert "total_mw = 2.5130" in out
    assert "logic_mw = 1.0130" in out


def test_milliwatts_not_watts(tmp_path, capsys):
    report = write(tmp_path, "analog_mw = 1.5e-03\n", REPORT)
    assert power.main([str(tmp_path), str(report)]) == 0
    assert "total_mw = 1.0145" in capsys.readouterr().out


def test_missing_report_fails(tmp_path):
    (tmp_path / "run.log").write_text("analog_mw = 1.5\n")
    assert power.main([str(tmp_path), str(tmp_path / "absent.txt")]) == 1


def test_missing_analog_figure_fails(tmp_path):
    report = write(tmp_path, "release = 5e-07\n", REPORT)
    assert power.main([str(tmp_path), str(report)]) == 1


def test_unannotated_pins_fail(tmp_path):
    report = write(tmp_path, "analog_mw = 1.5\n", "unannotated    12\nlogic_mw = 1.0\n")
    with pytest.raises(power.PowerError, match="no simulated activity"):
        power.logic_power(report)


def test_garbled_number_fails(tmp_path):
    report = write(tmp_path, "analog_mw = 1.5\n", "unannotated 0\nlogic_mw = fast\n")
    with pytest.raises(power.PowerError, match="expected one"):
        power.logic_power(report)


def test_negative_power_fails(tmp_path):
    report = write(tmp_path, "analog_mw = -1.5\n", REPORT)
    assert power.main([str(tmp_path), str(report)]) == 1

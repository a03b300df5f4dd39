"""Adds the logic's power from OpenSTA to the analog power that the power bench printed."""

import os
import re
import sys
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class PowerError(ValueError):
    pass


def figure(text, name, source):
    found = re.findall(rf"(?m)^\s*(?:\w+\.)?{name}\s*=\s*({NUMBER})\s*$", text)
    if len(found) != 1:
        raise PowerError(f"{source}: expected one '{name} = number' line, found {len(found)}")
    value = float(found[0])
    if not value > 0:
        raise PowerError(f"{source}: {name} is {value}, not a positive power")
    return value


def logic_power(report):
    report = Path(report)
    if not report.is_file():
        raise PowerError(f"{report}: no OpenSTA power report (make logic-power)")
    text = report.read_text(errors="replace")
    unannotated = re.search(r"(?m)^unannotated\s+(\d+)\s*$", text)
    if not unannotated:
        raise PowerError(f"{report}: no activity annotation count")
    if int(unannotated[1]) != 0:
        raise PowerError(f"{report}: {unannotated[1]} pins have no simulated activity")
    return figure(text, "logic_mw", report)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = Path(argv[0] if argv else os.environ.get("SIGNOFF_DIR", "."))
    report = argv[1] if len(argv) > 1 else "build/logic/power.txt"
    try:
        log = folder / "run.log"
        if not log.is_file():
            raise PowerError(f"{log}: no log of the power bench")
        analog = figure(log.read_text(errors="replace"), "analog_mw", log)
        logic = logic_power(report)
    except PowerError as error:
        print(f"power: {error}", file=sys.stderr)
        return 1
    print(f"logic_mw = {logic:.4f}")
    print(f"total_mw = {analog + logic:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

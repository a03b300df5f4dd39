"""Fits DAC2's unit current and R2 to the prototype from transistor runs of the open loop at tt."""

import re
import sys

from . import coefficients, spice

DECK = spice.ROOT / "bench" / "impulse.sp"
OUTPUT = spice.ROOT / "circuit" / "loop_coefficients.spice"
FOLDER = spice.ROOT / "build" / "fit"


def frame_start():
    found = re.search(r"(?m)^\.param\s+pulse_frame\s*=\s*([0-9.]+)n\s*$", DECK.read_text())
    if not found:
        raise spice.SpiceError(f"{DECK} gives no .param pulse_frame in ns")
    return float(found[1]) * 1e-9


def main():
    start = frame_start()
    runs = [spice.start(DECK, "tt", FOLDER / name, name, {"dac1_on": dac1, "dac2_on": dac2})
            for name, dac1, dac2 in (("dac1", 1, 0), ("dac2", 0, 1))]
    try:
        for process, log in runs:
            spice.finish(process, log)
    except spice.SpiceError as error:
        print(f"impulse_fit: {error}", file=sys.stderr)
        return 1
    return coefficients.main([str(FOLDER / "dac1" / "impulse_response.txt"), str(FOLDER / "dac2" / "impulse_response.txt"),
                              "--start", repr(start), "--output", str(OUTPUT)])


if __name__ == "__main__":
    sys.exit(main())

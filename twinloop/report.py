"""Prints the pattern that a demod bench run sent and recovered."""

import sys
from pathlib import Path

KEYS = ("sent:", "recovered:", "bit_errors", "power_mw", "band code", "window")


def main(folder):
    log = Path(folder) / "command.log"
    try:
        lines = log.read_text().split("\n")
    except OSError as error:
        print(f"no demod run to report: {error}", file=sys.stderr)
        return 1
    shown = [line for line in lines if line.startswith(KEYS)]
    if not any(line.startswith("recovered:") for line in shown):
        print(f"the demod run in {folder} recovered no pattern", file=sys.stderr)
        return 1
    print("\n".join(shown))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/demod.sim.demod/spec/demod/tt"))

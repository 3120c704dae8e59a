"""post of the bit_hold bench: its figures, from the data that the deck left in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plexbit import bit_hold, survival  # noqa: E402


def main(argv):
    if len(argv) != 1:
        print(f"usage: {argv[0]}, in the run folder $SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bit_hold: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 2
    try:
        found = bit_hold.figures(folder)
    except survival.SurvivalError as problem:
        print(f"bit_hold: {problem}", file=sys.stderr)
        return 1
    sys.stdout.write(survival.report(found))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

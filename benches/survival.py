"""post of the survival benches: the figures of one run, from the data that its deck left in $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plexbit import survival  # noqa: E402


def main(argv):
    if len(argv) != 2 or argv[1] not in survival.DECKS:
        print(f"usage: {argv[0]} {'|'.join(survival.DECKS)}, in the run folder $SIGNOFF_DIR", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("survival: SIGNOFF_DIR is not set, so there is no run folder to read", file=sys.stderr)
        return 2
    try:
        found = survival.figures(argv[1], folder)
    except survival.SurvivalError as problem:
        print(f"survival: {problem}", file=sys.stderr)
        return 1
    sys.stdout.write(survival.report(found))
    for note in survival.notes(found):
        print(f"survival: {note}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

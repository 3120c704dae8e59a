"""Post script of the word slice bench: prints its figures from $SIGNOFF_DIR/run.log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plexbit.word_slice import main  # noqa: E402

sys.exit(main())

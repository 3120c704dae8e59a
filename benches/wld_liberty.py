"""Post script of the px_wld_2 Liberty bench: prints its figures from $SIGNOFF_DIR/run.log."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plexbit.wld_liberty import main  # noqa: E402

sys.exit(main())

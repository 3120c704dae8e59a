"""Command of the array_area bench: prints the routed area figures of the 8x8 register files."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from plexbit.array_area import main  # noqa: E402

sys.exit(main())

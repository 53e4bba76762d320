"""Square-law and noise-floor figures of the law bench."""

import sys
from pathlib import Path

# Put this checkout's src first, so an installed bakrune of another version is never used
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "src"))

from bakrune.analysis import law  # noqa: E402

if __name__ == "__main__":
    sys.exit(law.main())

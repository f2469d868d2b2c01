import sys
from pathlib import Path

# the project's own knot, also in the copies that signoff makes for its faults
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from knot.bench.constraints import main  # noqa: E402

sys.exit(main())

"""Operating point check"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import spice  # noqa: E402

log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
if spice.fell_back(log):
    sys.exit("the operating point fell back to a transient one")
print("operating point found by DC analysis")

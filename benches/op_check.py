"""Operating point check"""

import os
import sys
from pathlib import Path

# ngspice falls back to a transient operating point when the DC one fails,
# which can leave latches metastable, so such a run gives no figures
log = (Path(os.environ["SIGNOFF_DIR"]) / "run.log").read_text()
if "Transient op finished" in log:
    sys.exit("the operating point fell back to a transient one")
print("operating point found by DC analysis")

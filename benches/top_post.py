"""Transducer gain of the top bench's RF record."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from duitap import measure

F0 = 1.732e9
PAVAIL_DBM = -15.0
WINDOW = 10e-9

record = measure.read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "top_rf.txt", ["v(rfout)"])
time, vout = record["time"], record["v(rfout)"]

# measure the last whole cycles, after 15 ns of settling
phasor = measure.fundamental(time, vout, F0, time[-1] - WINDOW, time[-1])
pout_dbm = measure.power_dbm(phasor, 50.0)
print(f"pout_dbm = {pout_dbm:.4f}")
print(f"gain_db = {pout_dbm - PAVAIL_DBM:.4f}")

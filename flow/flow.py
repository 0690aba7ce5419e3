#!/usr/bin/env python3
"""Calibration SAR through the OpenROAD flow"""

import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

FLOW_DIR = Path(__file__).resolve().parent


def main():
    work = Path(sys.argv[1] if len(sys.argv) > 1 else "build/flow").resolve()
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        sys.exit("flow: FLOW_HOME does not hold the OpenROAD flow")

    # Start from an empty work folder
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)

    # Run every stage to the routed design on one thread
    command = [
        "make", "-f", str(Path(flow_home, "Makefile")),
        f"FLOW_HOME={flow_home}",
        f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
        f"WORK_HOME={work}",
        "NUM_CORES=1",
        "finish",
    ]
    print(f"flow: running in {work}", flush=True)
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        sys.exit(f"flow: make failed with code {result.returncode}, see {work / 'flow.log'}")

    # Check the routed views
    results = work / "results" / "ihp-sg13g2" / "duitap_cal" / "base"
    for name in ("6_final.odb", "6_final.v", "6_final.gds"):
        if not (results / name).is_file():
            sys.exit(f"flow: {name} missing from {results}")
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: routed design in {results}, {used.ru_utime + used.ru_stime:.0f} s of CPU time", flush=True)


if __name__ == "__main__":
    main()

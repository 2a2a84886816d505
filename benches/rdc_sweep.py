#!/usr/bin/env python3
"""Trimmed gm against a dc resistance in L1 and L3, at tt, on the schematic."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SIM = ROOT / "build" / "signoff" / "jolcg.sim.gm"
RUN = SIM / "spec" / "gm" / "tt"


def main():
    # signoff writes the corner's header and the cells, and the sweep reuses them
    subprocess.run(["signoff", "sim", "signoff/jolcg.toml", "gm", "--corner", "tt", "--samples", "0"],
                   cwd=ROOT, check=True, stdout=subprocess.DEVNULL)
    for path in (RUN / "header.spice", RUN / "cells.spice", SIM / "spice" / ".spiceinit"):
        if not path.is_file():
            sys.exit(f"rdc_sweep: {path} is missing")
    print("# written by make rdc-sweep: gm bench at tt on the schematic, dc resistance in series with L1 and L3")
    print("rdc_ohm code gm_sum_ms gm_err_pct")
    for ohms in (0, 1, 2, 3, 4, 5):
        folder = ROOT / "build" / "rdc_sweep" / f"rdc{ohms}"
        folder.mkdir(parents=True, exist_ok=True)
        environment = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(RUN / "header.spice"),
                                    "SIGNOFF_NETLIST": str(RUN / "cells.spice"), "SIGNOFF_VDD": "1.8",
                                    "SIGNOFF_TEMP": "27", "SIGNOFF_CORNER": "tt",
                                    "SPICE_USERINIT_DIR": str(SIM / "spice")}
        done = subprocess.run([sys.executable, str(ROOT / "benches" / "jolcg_bench.py"), "gm", "--rdc", str(ohms)],
                              cwd=ROOT, env=environment, capture_output=True, text=True)
        if done.returncode != 0:
            sys.exit(f"rdc_sweep: the gm bench failed at {ohms} ohm: {done.stderr.strip()}")
        figures = dict(line.split(" = ") for line in done.stdout.splitlines() if " = " in line)
        print(f"{ohms} {figures['code']} {figures['gm_sum_ms']} {figures['gm_err_signed_pct']}")


if __name__ == "__main__":
    main()

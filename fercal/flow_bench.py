"""Command bench `flow`: the logic through the stock OpenROAD flow, then each Liberty corner alone.

python3 -m fercal.flow_bench [--top NAME] [--rtl DIR] [--work DIR]
"""

import argparse
import os
import resource
import subprocess
import sys
import time
from pathlib import Path

from fercal.flow_reports import leakage_nw, route_violations, worst_slacks

PLATFORM = "sky130hd"
LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_100C_1v95.lib",
}
TYPICAL = "sky130_fd_sc_hd__tt_025C_1v80.lib"


def run_corner(root, results, library, log, power=False):
    environment = dict(os.environ,
                       FERCAL_ODB=str(results / "6_final.odb"),
                       FERCAL_SPEF=str(results / "6_final.spef"),
                       FERCAL_SDC=str(root / "flow/fercal_digital.sdc"),
                       FERCAL_LIB=str(LIBRARY / library),
                       FERCAL_POWER="1" if power else "0")
    command = ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit",
               str(root / "flow/corner.tcl")]
    with open(log, "w") as output:
        run = subprocess.run(command, env=environment, stdout=output, stderr=subprocess.STDOUT)
    if run.returncode != 0:
        raise RuntimeError(f"OpenSTA failed on {library}, see {log}")
    return log.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fercal.flow_bench")
    parser.add_argument("--top", default="fercal_digital")
    parser.add_argument("--rtl", default=os.environ.get("FERCAL_RTL", "rtl"))
    parser.add_argument("--work", default=os.environ.get("SIGNOFF_DIR", "build/flow"))
    options = parser.parse_args(argv)

    root = Path.cwd()
    folder = Path(options.work).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    work = folder / "orfs"
    results = work / "results" / PLATFORM / options.top / "base"
    logs = work / "logs" / PLATFORM / options.top / "base"
    start = time.monotonic()

    # flow
    command = ["tclsh", str(root / "flow/run.tcl"), str(work), options.top,
               str(Path(options.rtl).resolve())]
    run = subprocess.run(command)
    if run.returncode != 0:
        print(f"flow: the OpenROAD flow failed, see {work / 'flow.log'}", file=sys.stderr)
        return 1

    # reports
    try:
        violations = route_violations((logs / "5_2_route.json").read_text())
        slacks = {}
        for corner, library in CORNERS.items():
            text = run_corner(root, results, library, folder / f"sta_{corner}.log")
            slacks[corner] = worst_slacks(text)
        text = run_corner(root, results, TYPICAL, folder / "sta_typical.log", power=True)
        leakage = leakage_nw(text)
    except (OSError, RuntimeError, ValueError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {violations}")
    for corner in CORNERS:
        setup, hold = slacks[corner]
        print(f"setup_slack_{corner}_ns = {setup:.4f}")
        print(f"hold_slack_{corner}_ns = {hold:.4f}")
    print("retention leakage: Liberty leakage estimate at tt, 25 C, 1.80 V, no switching")
    print(f"retention_leakage_nw = {leakage:.3f}")
    print(f"flow_wall_s = {time.monotonic() - start:.0f}")
    print(f"flow_cpu_s = {usage.ru_utime + usage.ru_stime:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Self-written helper: collect a readout run's figures into ci_points.yaml.

python3 tests/cases/readout/collect_ci_points.py <build/kit> <stage> <header line> > ci_points.yaml

Reads build/<kit>/results/cds_swing-<stage>.json and, for each of its points, the hand check's
op-point log (its swing_op run folder) with the benches' own parser; writes per point the
bench's figure, its SN-referred figure, its swept curve and the hand deck's op points: the
inputs of tests/test_benches_readout_hand.py.
"""
import json
import sys
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from benches import ngspice, swing_check  # noqa: E402
from kits.load import load_kit  # noqa: E402


def main(kit_build, stage, header):
    kit_build = Path(kit_build)
    kit = load_kit(kit_build.name)
    result = json.loads((kit_build / "results" / f"cds_swing-{stage}.json").read_text())
    levels = swing_check.grid(float(kit["supply_v"]))
    out = {"commit": result["commit"], "command": result["command"], "points": []}
    for p in result["points"]:
        log = (kit_build / p["runs"]["hand"] / ngspice.LOG).read_text()
        run = {"figures": ngspice.parse(log, swing_check.expected(len(levels))),
               "temps_c": ngspice.temperatures(log)}
        out["points"].append({
            "corner": p["corner"], "temp_c": p["temp_c"], "value": p["value"],
            "linearity_pct": p["linearity_pct"], "sn_referred": p["sn_referred"]["value"],
            "end_sn_v": p["sweep"]["end"]["sn_sig_v"],
            "curve": p["curve"], "hand_run": {"levels": levels, **run}})
    print(f"# {header}")
    print(yaml.safe_dump(out, sort_keys=False, width=100), end="")


if __name__ == "__main__":
    main(*sys.argv[1:4])

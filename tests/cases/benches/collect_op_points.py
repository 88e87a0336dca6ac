"""Self-written helper: collect the figures of a benches.run build into op_points.yaml.

python3 tests/cases/benches/collect_op_points.py <build/kit> <header line> > op_points.yaml

Reads every build/<kit>/runs/<deck>-<stage>-<corner>-<temp>/ngspice.log of the kit's CI
corners with the benches' own parser and writes, per stage and corner, each deck's figures and
analysis temperatures: the inputs of tests/test_benches_handcheck.py.
"""
import sys
from pathlib import Path

import yaml

sys.path.insert(0, str(Path(__file__).resolve().parents[3]))
from benches import decks, ngspice  # noqa: E402
from kits.load import load_kit  # noqa: E402


def main(kit_build, header):
    kit_build = Path(kit_build)
    kit = load_kit(kit_build.name)
    out = {}
    for stage in decks.STAGES:
        for c in kit["ci_corners"]:
            entry = out.setdefault(stage, {}).setdefault(c["corner"], {"temp_c": c["temp_c"]})
            for deck in ("chain_gain", "independent_gain", "bias_current"):
                log = kit_build / "runs" / decks.run_name(deck, stage, c["corner"],
                                                          c["temp_c"]) / ngspice.LOG
                text = log.read_text()
                entry[deck] = {"figures": ngspice.parse(text, decks.expected(deck, "xpix.sn")),
                               "temps_c": ngspice.temperatures(text)}
    print(f"# {header}")
    print(yaml.safe_dump(out, sort_keys=False, default_flow_style=False), end="")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])

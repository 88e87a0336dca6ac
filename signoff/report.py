"""The sign-off checks' common ending: write the JSON report, and map it to an exit code."""
import json
from pathlib import Path


def write_report(out_dir, cell, check, result):
    """Write <out_dir>/<cell>-<check>.json (on a pass and on a fail alike)."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / f"{cell}-{check}.json"
    path.write_text(json.dumps(result, indent=2) + "\n")
    return path


def exit_code(result):
    """0 pass, 1 a verdict of fail, 2 the check could not run (the report holds 'error')."""
    if "error" in result:
        return 2
    return 0 if result["pass"] else 1


def check_parser(module, check, doc, out_help=None):
    """The arguments every Magic sign-off check takes: kit, cell, --layout, --out, --run-dir."""
    import argparse
    parser = argparse.ArgumentParser(prog=f"python3 -m signoff.{module}",
                                     description=doc.split("\n")[0])
    parser.add_argument("kit")
    parser.add_argument("cell")
    parser.add_argument("--layout", required=True,
                        help="folder holding <cell>.gds (the GDS that make delivers)")
    parser.add_argument("--out", required=True,
                        help=out_help or f"folder for <cell>-{check}.json")
    parser.add_argument("--run-dir", help=f"run folder (default: <out>/../runs/<cell>-{check})")
    return parser


def run_check(parser, call, argv=None):
    """Parse the arguments, run call(args) -> result, print its summary, return the exit code."""
    args = parser.parse_args(argv)
    result = call(args)
    print(f"{args.kit} {args.cell}: {result['summary']}")
    return exit_code(result)

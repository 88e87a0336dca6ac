"""Write the CI time (minutes since a start stamp) for the specification's ci_minutes_max.

    python3 -m flow.ci_minutes --start <unix seconds> --out build/ci-minutes.json
"""
import argparse
import json
import time
from pathlib import Path

from flow import provenance


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m flow.ci_minutes")
    ap.add_argument("--start", type=int, required=True, help="start time, unix seconds")
    ap.add_argument("--out", required=True)
    args = ap.parse_args(argv)
    seconds = time.time() - args.start
    if seconds < 0:
        ap.error(f"start {args.start} lies in the future")
    data = {"minutes": round(seconds / 60, 2), "command": "make test (from .ci/run's start "
            "where it set RASTEL_CI_START)", "commit": provenance.commit()}
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(json.dumps(data, indent=1) + "\n")
    print(f"CI time so far: {data['minutes']} min")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

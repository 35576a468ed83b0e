#!/usr/bin/env python3
"""Operating-point check of a deck's log"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from foulex import spicedata, trim  # noqa: E402


def main():
    if len(sys.argv) != 2:
        raise SystemExit("usage: oplog.py BENCH")
    run = trim.run_name(sys.argv[1])
    log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
    if not log.is_file():
        raise SystemExit(f"{run}: no ngspice log at {log}")

    # Refuse a run whose operating point was a transient one
    try:
        spicedata.check_log(log.read_text(errors="replace"), run)
    except RuntimeError as error:
        raise SystemExit(str(error)) from None
    print(f"oplog: {run}, every operating point converged without the transient fallback")


if __name__ == "__main__":
    main()

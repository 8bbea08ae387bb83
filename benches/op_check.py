#!/usr/bin/env python3
# ------------------------------------------------------------------
# op_check.py    fails a deck run whose operating point failed
# ------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from draintimer import runner
from draintimer.errors import MeasurementError


def main():
    folder = os.environ.get("SIGNOFF_DIR", "").strip()
    try:
        if not folder:
            raise MeasurementError("SIGNOFF_DIR is not set; run this check under signoff")
        log = (Path(folder) / "run.log").read_text()
        runner.check_operating_point(log, "run")
    except (MeasurementError, OSError) as error:
        print(f"op_check: {error}", file=sys.stderr)
        return 1
    print("operating_point_failures = 0")
    return 0


if __name__ == "__main__":
    sys.exit(main())

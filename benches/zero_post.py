# =============================================================================
# zero_post.py  Code of a STOP just before START
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirvel.measure import require, run_log, underflow_code  # noqa: E402


def main() -> int:
    try:
        values = run_log(os.environ.get("SIGNOFF_DIR"))
        start_s = require(values, ["start_s"])["start_s"]
        code = underflow_code(values, float(os.environ.get("SIGNOFF_VDD", "nan")), start_s)
    except ValueError as error:
        print(f"zero_post: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

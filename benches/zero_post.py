# =============================================================================
# zero_post.py  Code of a STOP just before START
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirvel.measure import parse_printed, underflow_code  # noqa: E402

START_S = 60e-9


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("zero_post: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise ValueError(f"{log} does not exist")
        code = underflow_code(parse_printed(log.read_text(errors="replace")),
                              float(vdd), START_S)
    except ValueError as error:
        print(f"zero_post: {error}", file=sys.stderr)
        return 1

    print(f"code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

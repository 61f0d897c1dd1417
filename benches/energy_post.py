# =============================================================================
# energy_post.py  Conversion energy once the conversion is confirmed
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirvel.measure import conversion_energy, require, run_log  # noqa: E402


def main() -> int:
    try:
        values = run_log(os.environ.get("SIGNOFF_DIR"))
        interval_ps = require(values, ["interval_s"])["interval_s"] * 1e12
        figures = conversion_energy(values, float(os.environ.get("SIGNOFF_VDD", "nan")),
                                    interval_ps)
    except ValueError as error:
        print(f"energy_post: {error}", file=sys.stderr)
        return 1

    # Figures
    print(f"conversion_pj = {figures.conversion_pj:.4f}")
    print(f"code = {figures.code}")
    print(f"done_ns = {figures.done_ns:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

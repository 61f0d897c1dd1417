# =============================================================================
# energy_post.py  Conversion energy once the conversion is confirmed
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirvel.measure import conversion_energy, parse_printed  # noqa: E402

INTERVAL_PS = 250.0


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        print("energy_post: SIGNOFF_DIR and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    log = Path(folder) / "run.log"
    try:
        if not log.is_file():
            raise ValueError(f"{log} does not exist")
        figures = conversion_energy(parse_printed(log.read_text(errors="replace")),
                                    float(vdd), INTERVAL_PS)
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

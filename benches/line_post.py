# =============================================================================
# line_post.py  LSB and DNL from the line bench crossings
# =============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from pirvel.measure import line_figures, read_line_crossings  # noqa: E402


def main() -> int:
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("line_post: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        start, stop = read_line_crossings(Path(folder) / "line_crossings.txt")
        figures = line_figures(start, stop, with_dummies=True)
    except ValueError as error:
        print(f"line_post: {error}", file=sys.stderr)
        return 1

    # Figures
    print(f"lsb_ps = {figures.lsb_ps:.4f}")
    print(f"dnl_max_lsb = {figures.dnl_max_lsb:.4f}")
    print(f"dnl_max_code = {figures.dnl_max_code}")
    print(f"first_quarter_lsb_ps = {figures.first_quarter_ps:.4f}")
    print(f"last_quarter_lsb_ps = {figures.last_quarter_ps:.4f}")
    print(f"start_stage_ps = {float(figures.start_delay_ps.mean()):.3f}")
    print(f"stop_stage_ps = {float(figures.stop_delay_ps.mean()):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

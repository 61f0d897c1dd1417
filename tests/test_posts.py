# =============================================================================
# test_posts.py  Checks of the energy and underflow post scripts
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from pirvel.measure import run_log  # noqa: E402


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def bits(code, vdd=1.2):
    return [f"t{index}_v = {vdd if index < code else 0.0}" for index in range(64)]


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_run_log_reads_values(tmp_path):
    (tmp_path / "run.log").write_text("charge_pj = 2.6\n")
    assert run_log(tmp_path)["charge_pj"] == pytest.approx(2.6)
    with pytest.raises(ValueError, match="no run folder"):
        run_log(None)
    with pytest.raises(ValueError, match="does not exist"):
        run_log(tmp_path / "missing")


def test_energy_post_takes_the_interval_from_the_deck(tmp_path, monkeypatch, capsys):
    # 20 codes fit 250 ps but not 100 ps (at most 14.5 codes with an 8 ps LSB)
    lines = ["charge_pj = 3.2", "done_s = 8.46e-08"] + bits(20)
    (tmp_path / "run.log").write_text("\n".join(lines + ["interval_s = 2.5e-10"]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    energy_post = load("energy_post")
    assert energy_post.main() == 0
    assert float(printed(capsys)["conversion_pj"]) == pytest.approx(3.2)

    (tmp_path / "run.log").write_text("\n".join(lines + ["interval_s = 1e-10"]) + "\n")
    assert energy_post.main() != 0
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert energy_post.main() != 0
    monkeypatch.delenv("SIGNOFF_VDD")
    assert energy_post.main() != 0
    assert "conversion_pj" not in capsys.readouterr().out


def test_zero_post_takes_start_from_the_deck(tmp_path, monkeypatch, capsys):
    lines = ["pg_v = 1.2", "sa_s = 6.025e-08", "sb_s = 6.0245e-08", "b1_s = 6.031e-08"]
    lines += bits(4)
    (tmp_path / "run.log").write_text("\n".join(lines + ["start_s = 6e-08"]) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    zero_post = load("zero_post")
    assert zero_post.main() == 0
    assert printed(capsys)["code"] == "4"

    # A START at 45 ns would put both buffers 15 ns late.
    (tmp_path / "run.log").write_text("\n".join(lines + ["start_s = 4.5e-08"]) + "\n")
    assert zero_post.main() != 0
    (tmp_path / "run.log").write_text("\n".join(lines) + "\n")
    assert zero_post.main() != 0
    assert "code" not in capsys.readouterr().out

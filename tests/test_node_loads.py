# =============================================================================
# test_node_loads.py  Checks of the wire-load generator
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

SPEC = importlib.util.spec_from_file_location("node_loads", ROOT / "layout" / "node_loads.py")
node_loads = importlib.util.module_from_spec(SPEC)
sys.modules["node_loads"] = node_loads
SPEC.loader.exec_module(node_loads)

START_LEAF = """** leaf
.subckt pv_start_stage A Y F EN ENB T LRST VVDD VSS
XM1 N1 A VVDD VVDD sg13_lv_pmos w=0.7u l=0.13u
XM2 N1 A X VSS sg13_lv_nmos w=0.8u l=0.13u
XM3 X F VSS VSS sg13_lv_nmos w=0.8u l=0.13u
XM4 Y N1 VVDD VVDD sg13_lv_pmos w=0.9u l=0.13u
XM5 Y N1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM6 N1 Y Q VSS sg13_lv_nmos w=0.3u l=0.13u
XM7 Q EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u
XM8 T N1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends
"""

STOP_LEAF = """.subckt pv_stop_stage A Y F EN VVDD VSS
XM1 N1 A VVDD VVDD sg13_lv_pmos w=1.2u l=0.13u
XM4 Y N1 VVDD VVDD sg13_lv_pmos w=0.9u l=0.13u
XM5 Y N1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
XM6 F A VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u
XM8 EN F VVDD VVDD sg13_lv_pmos w=0.3u l=0.13u
.ends
"""


def pair_cards(pair, **changes):
    """Capacitors of one pair: a 1.5 fF, b 0.8 fF, f 2 fF, en 1 fF, N1 1.2 and 0.6 fF, T 0.4 fF."""
    values = {
        "a_vss":  "1f",
        "a_b":    "0.5f",     # coupling, on both a and b
        "b_vss":  "0.3f",
        "f_vvdd": "2e-15",    # to the supply, counts as to VSS
        "en_vss": "0.001p",
        "en_f":   "0",
        "n1_vss": "1.2f",
        "m1_vss": "0.6f",
        "t_vss":  "0.4f",
    }
    values.update(changes)
    thermometer = f"T{pair - 1}" if pair else "td0"
    return "\n".join([
        f"Ca{pair} a{pair} VSS {values['a_vss']}",
        f"Cab{pair} a{pair} b{pair} {values['a_b']}",
        f"Cb{pair} b{pair} VSS {values['b_vss']}",
        f"Cf{pair} f{pair} VVDD {values['f_vvdd']}",
        f"Ce{pair} en{pair} VSS {values['en_vss']}",
        f"Cef{pair} en{pair} f{pair} {values['en_f']}",
        f"Cn{pair} xstart{pair}_n1 VSS {values['n1_vss']}",
        f"Cm{pair} xstop{pair}_n1 VSS {values['m1_vss']}",
        f"Ct{pair} {thermometer} VSS {values['t_vss']}",
        f"X{pair} xstart{pair}_n1 a{pair} xstart{pair}_x VSS sg13_lv_nmos w=0.8u l=0.13u",
    ])


def line_netlist(pairs=(0, 1, 2, 3), extra=""):
    body = "\n".join(pair_cards(pair) for pair in pairs)
    return (".subckt pv_line SA SB T0 T1 DONE LRST VVDD VSS\n"
            f"CSA SA VSS 9f\nCL LRST VVDD 40f\n{body}\n{extra}\n.ends pv_line\n")


def classes(text=None, first=1, last=2):
    return node_loads.class_loads(node_loads.net_capacitance(line_netlist() if text is None else text), first, last)


def leaves():
    return {"pv_start_stage": node_loads.read_leaf(START_LEAF, "pv_start_stage"),
            "pv_stop_stage": node_loads.read_leaf(STOP_LEAF, "pv_stop_stage")}


# =============================================================================
# Extracted line
# =============================================================================

def test_known_means_with_coupling_on_both_nets():
    found = classes()
    femto = {name: net_class.mean_f / 1e-15 for name, net_class in found.items()}
    assert femto["a"] == pytest.approx(1.5, abs=1e-9)
    assert femto["b"] == pytest.approx(0.8, abs=1e-9)
    assert femto["f"] == pytest.approx(2.0, abs=1e-9)
    assert femto["en"] == pytest.approx(1.0, abs=1e-9)
    assert femto["start.n1"] == pytest.approx(1.2, abs=1e-9)
    assert femto["stop.n1"] == pytest.approx(0.6, abs=1e-9)
    assert femto["t"] == pytest.approx(0.4, abs=1e-9)
    assert femto["start.x"] == 0.0
    assert found["a"].pairs == 2


def test_mean_over_the_active_pairs_only():
    # Pair 0 and pair 3 are outside 1 to 2, and pair 2's A carries 3 fF more.
    text = line_netlist(pairs=(0, 1, 3)) + pair_cards(2, a_vss="4f")
    found = classes(text)
    assert found["a"].mean_f == pytest.approx(3.0e-15, rel=1e-9)
    assert found["a"].least_f == pytest.approx(1.5e-15, rel=1e-9)
    assert found["a"].most_f == pytest.approx(4.5e-15, rel=1e-9)


def test_thermometer_output_belongs_to_the_next_pair():
    # T1 is the output of start stage 2, so only pairs 2 to 3 need T1 and T2.
    text = line_netlist() + "\nCtx T1 VSS 1f\n"
    assert classes(text)["t"].mean_f == pytest.approx(0.9e-15, rel=1e-9)


@pytest.mark.parametrize("value, farads", [
    ("96f", 96e-15), ("0.1p", 1e-13), ("2.2334e-16", 2.2334e-16),
    ("1.5meg", 1.5e6), ("3", 3.0), ("-2e-3", -2e-3), ("10fF", 10e-15),
])
def test_spice_values(value, farads):
    assert node_loads.spice_value(value) == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text, message", [
    (line_netlist(pairs=(1,)), "class .* pairs \\[2\\]"),
    (line_netlist(extra="Cz a1 VSS 1.0q"), "Cz"),
    (line_netlist(extra="Cz a1 VSS abc"), "not a SPICE number"),
    (line_netlist(extra="Cz a1 VSS"), "no value"),
    (line_netlist(extra="Cz a1 VSS -1f"), "negative"),
    (line_netlist(extra="Cz a_12_34# VSS 1f"), "no stage class"),
    (".subckt pv_line\nX1 a1 b1 VSS VSS nmos\n.ends\n", "no capacitor"),
    ("", "no capacitor"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        classes(text)


def test_floating_metal_is_left_out():
    text = line_netlist(extra="Cz a1 net_1_2 1f\nRfloat0 net_1_2 0 1e15")
    loads = classes(text)
    assert loads["a"].mean_f == pytest.approx(2.0e-15, rel=1e-9)
    assert "net_1_2" not in node_loads.net_capacitance(text)


def test_tied_net_on_a_device_is_kept():
    text = line_netlist(extra="Rfloat0 a1 0 1e15")
    assert "a1" in node_loads.net_capacitance(text)


def test_continued_card_is_joined():
    text = line_netlist() + "\nCz a1\n+ VSS 2f\n"
    assert classes(text)["a"].mean_f == pytest.approx(2.5e-15, rel=1e-9)


# =============================================================================
# Benches
# =============================================================================

BENCH = """* title
Vdd vdd 0 1.2
Xstart0 sa  a1 f0 en0 f0 t0 vss vvdd vss pv_start_stage
Xstop0  sb  b1 f0 en0 vvdd vss pv_stop_stage
Xstart1 a1  a2 f1 en1 f1 t1 vss vvdd vss pv_start_stage
Xpart   vss yp f1 en1 vvdd vss pv_stop_stage
Cold    a1  vss 1f
{begin}
Cw_a1 a1 vss 9f
{end}
.end
"""


def bench(text=BENCH):
    return text.format(begin=node_loads.BEGIN, end=node_loads.END)


def generated(text):
    _, block, _ = node_loads.split_block(text)
    return {fields[0]: fields[1:] for fields in
            (line.split() for line in block.splitlines() if line and not line.startswith("*"))}


def test_bench_loads_every_stage_net():
    cards = generated(node_loads.rewrite(bench(), classes(), leaves()))
    assert cards["Cw_sa"] == ["sa", "vss", "1.500f"]
    assert cards["Cw_a2"] == ["a2", "vss", "1.500f"]
    assert cards["Cw_sb"] == ["sb", "vss", "0.800f"]
    assert cards["Cw_f1"] == ["f1", "vss", "2.000f"]
    assert cards["Cw_en0"] == ["en0", "vss", "1.000f"]
    assert cards["Cw_t1"] == ["t1", "vss", "0.400f"]
    assert cards["Cw_yp"] == ["yp", "vss", "0.800f"]
    assert cards["Cw_xstart1_n1"] == ["xstart1.n1", "vss", "1.200f"]
    assert cards["Cw_xstart0_x"] == ["xstart0.x", "vss", "0.000f"]
    assert cards["Cw_xpart_n1"] == ["xpart.n1", "vss", "0.600f"]
    assert "Cw_vss" not in cards and "Cw_vvdd" not in cards


def test_rewrite_is_stable_and_keeps_the_rest():
    once = node_loads.rewrite(bench(), classes(), leaves())
    twice = node_loads.rewrite(once, classes(), leaves())
    assert once == twice
    assert once.startswith("* title\n") and once.endswith(".end\n")
    assert "Cold    a1  vss 1f" in once
    assert "9f" not in once


@pytest.mark.parametrize("text, message", [
    (BENCH.replace("{end}\n", ""), "markers"),
    (BENCH + "{begin}\n{end}\n", "markers"),
    (BENCH.replace("Xstop0  sb  b1 f0 en0", "Xstop0  sb  b1 f0"), "has 5 nodes"),
    (BENCH.replace("Xstop0  sb  b1", "Xstop0  a1  b1"), "classes"),
    (BENCH.replace("Cold ", "Cw_a2"), "already used"),
    ("* empty\n{begin}\n{end}\n", "no stage instance"),
])
def test_bad_benches_fail(text, message):
    with pytest.raises(ValueError, match=message):
        node_loads.rewrite(bench(text), classes(), leaves())


def test_inner_net_missing_from_the_leaf_fails():
    text = line_netlist(extra="Cz xstart1_yi VSS 1f\nCy xstart2_yi VSS 1f")
    with pytest.raises(ValueError, match="yi .* not an internal net of pv_start_stage"):
        node_loads.rewrite(bench(), classes(text), leaves())


def test_main_writes_the_benches(tmp_path, capsys):
    netlist = tmp_path / "line.spice"
    netlist.write_text(line_netlist())
    (tmp_path / "pv_start_stage.spice").write_text(START_LEAF)
    (tmp_path / "pv_stop_stage.spice").write_text(STOP_LEAF)
    deck = tmp_path / "bench.sp"
    deck.write_text(bench())
    status = node_loads.main([str(deck), "--netlist", str(netlist), "--leaves", str(tmp_path),
                              "--first", "1", "--last", "2"])
    assert status == 0
    assert generated(deck.read_text())["Cw_a1"] == ["a1", "vss", "1.500f"]
    assert "start.n1" in capsys.readouterr().out

    # A failed run leaves the bench as it was
    before = deck.read_text()
    netlist.write_text(line_netlist(pairs=(1,)))
    assert node_loads.main([str(deck), "--netlist", str(netlist), "--leaves", str(tmp_path),
                            "--first", "1", "--last", "2"]) == 1
    assert deck.read_text() == before
    assert node_loads.main([str(deck), "--netlist", str(tmp_path / "missing.spice")]) == 1

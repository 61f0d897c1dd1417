# =============================================================================
# test_pair_slice.py  Checks of the stage-pair cut of the extracted line
# =============================================================================

import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

SPEC = importlib.util.spec_from_file_location("pair_slice", ROOT / "layout" / "pair_slice.py")
pair_slice = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(pair_slice)


def pair_cards(pair):
    a_in = "SA" if pair == 0 else f"a{pair}"
    b_in = "SB" if pair == 0 else f"b{pair}"
    return [
        f"X{pair}1 xstart{pair}_n1 {a_in} VVDD VVDD sg13_lv_pmos w=3u l=0.13u",
        f"X{pair}2 a{pair + 1} xstart{pair}_yi VSS rppd l=2.3u w=0.5u",
        f"X{pair}3 xstop{pair}_n1 {b_in} VVDD VVDD sg13_lv_pmos w=3u l=0.13u",
        f"X{pair}4 b{pair + 1} xstop{pair}_n1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u",
        f"Ca{pair} a{pair + 1} VSS 1f",
        f"Cc{pair} a{pair + 1} b{pair + 1} 2f",
        f"Cv{pair} xstart{pair}_n1 VVDD 3f",
    ]


def line(pairs=10, extra=()):
    body = [card for pair in range(pairs) for card in pair_cards(pair)]
    return "\n".join([".subckt pv_line SA SB T0 T1 DONE LRST VVDD VSS", *body, *extra,
                      ".ends pv_line", ""])


def slice_cards(text, pairs=3):
    return [card for card in pair_slice.cut(text, pairs).splitlines() if not card.startswith("*")]


def test_keeps_the_first_pairs_only():
    cards = slice_cards(line())
    devices = [card.split()[0] for card in cards if card.startswith("X")]
    assert devices == [f"X{pair}{index}" for pair in range(3) for index in range(1, 5)]
    assert cards[0] == ".subckt pv_pair_slice SA SB T0 T1 a3 b3 LRST VVDD VSS"


def test_coupling_to_a_later_pair_goes_to_vss():
    cards = slice_cards(line(extra=["Cx a3 a5 4f", "Cy a5 VVDD 5f", "Cz a2 DONE 6f"]))
    assert "Cx a3 VSS 4f" in cards
    assert "Cz a2 VSS 6f" in cards
    assert not any(card.startswith("Cy") for card in cards)
    assert "Cc2 a3 b3 2f" in cards
    assert not any(card.startswith("Ca3 ") for card in cards)


def test_floating_metal_is_grounded():
    cards = slice_cards(line(extra=["Cf a2 net_1_2 1f", "Rfloat0 net_1_2 0 1e15"]))
    assert "Cf a2 VSS 1f" in cards
    assert not any(card.startswith("Rfloat") for card in cards)


@pytest.mark.parametrize("text, message", [
    (line(extra=["Cq a1 VSS abc"]), "not a SPICE number"),
    (line(extra=["Cq a1 net_9 1f"]), "no stage class"),
    (".subckt other A\nX1 a b c d nmos\n.ends\n", "no pv_line"),
    ("", "no pv_line"),
])
def test_bad_netlists_fail(text, message):
    with pytest.raises(ValueError, match=message):
        pair_slice.cut(text, 3)

# ------------------------------------------------------------------------------
# test_circuits.py  blocks are transistors, one block a file
# ------------------------------------------------------------------------------
import re
from pathlib import Path

import pytest

CIRCUIT = Path(__file__).resolve().parent.parent / "circuit"
BLOCKS = ["rm_lshift", "rm_string", "rm_divider", "rm_trimmux", "rm_hyst", "rm_refin", "rm_comparator", "rm_latch"]
SHARED = {"rm_string"}
KIT_DEVICES = re.compile(r"sg13_(lv|hv)_(n|p)mos|rhigh|rppd|rsil|cap_cmim|sg13g2_\w+", re.I)


def cards(path):
    """Element and control cards with continuation lines joined and comments dropped."""
    joined = []
    for line in path.read_text().splitlines():
        line = re.sub(r"\s+\$\s.*$", "", line).rstrip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.strip())
    return joined


def instance_model(card):
    words = [word for word in card.split() if "=" not in word]
    return words[-1]


@pytest.mark.parametrize("block", BLOCKS)
def test_block_is_one_subcircuit_of_kit_devices(block):
    lines = cards(CIRCUIT / f"{block}.spice")
    assert [line.split()[1] for line in lines if line.lower().startswith(".subckt")] == [block]
    for card in lines:
        kind = card[0].lower()
        if card.startswith("."):
            assert card.split()[0].lower() in (".subckt", ".ends"), card
        elif kind == "x":
            model = instance_model(card)
            assert KIT_DEVICES.fullmatch(model) or model in SHARED, f"{block}: {card}"
        else:
            assert kind == "c", f"{block}: only kit devices and estimated capacitors, not '{card}'"


@pytest.mark.parametrize("name", ["rousemon_core", "rousemon"])
def test_levels_above_hold_only_blocks_and_estimates(name):
    own = set(BLOCKS) | {"rousemon_core", "rm_seq"}
    for card in cards(CIRCUIT / f"{name}.spice"):
        if card.startswith(".") or card[0].lower() == "c":
            continue
        assert card[0].lower() == "x", card
        assert instance_model(card) in own, card
        assert not re.search(r"\bm\s*=", card, re.I), card

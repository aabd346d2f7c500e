# Tests of the seeded netlist shuffle

from pathlib import Path

import pytest

from scripts import shuffle_netlist as sn

ROUTED = (Path(__file__).parent / "cases" / "start" / "routed.spice").read_text()


def body(text):
    lines = text.splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt"))
    return lines[start + 1:lines.index(".ends")]


def test_same_lines_in_another_order_and_the_same_order_for_the_same_seed():
    first, again, other = sn.shuffle(ROUTED, "gombit_ctrl", 7), sn.shuffle(ROUTED, "gombit_ctrl", 7), sn.shuffle(ROUTED, "gombit_ctrl", 8)
    assert first == again and first != other
    assert sorted(body(first)) == sorted(body(ROUTED)) and body(first) != body(ROUTED)
    assert first.splitlines()[:2] == ROUTED.splitlines()[:2] and first.rstrip().endswith(".ends")


@pytest.mark.parametrize("text, message", [
    (ROUTED, "no .subckt other"),
    (ROUTED.replace(".ends", ""), "has no .ends"),
    (ROUTED.replace("Cw_x x VSS 1e-15", "+ w=1u"), "continuation"),
])
def test_unshufflable_netlists_fail(text, message):
    with pytest.raises(sn.ShuffleError, match=message):
        sn.shuffle(text, "other" if "other" in message else "gombit_ctrl", 1)

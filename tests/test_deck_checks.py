# The macro decks' node checks, run by ngspice on a made-up core whose nodes sit where a test puts them

import re
import shutil
import subprocess

import pytest

from benches import make_decks as decks

VDD = 1.2


def plan():
    """A plan whose cells, latches and reads are known: a checkerboard, latches 0xAAAA, two reads."""
    contents = [decks.checkerboard(row) for row in range(decks.WORDS)]
    accesses = [decks.Access("r", 3), decks.Access("r", 4)]
    made = decks.Plan("toy", "toy", "gate", accesses, contents, latches=0xAAAA)
    made.hold_at = made.p0(2) + 7.5 * decks.PHASE
    return made


def levels(made):
    """Every checked node of the core and its level, as the plan has it."""
    nodes = dict(decks.starting_nodes(made))
    for column in range(decks.BITS):
        for line in ("bl", "blb"):
            nodes[f"xcore.{line}{column}"] = 1
    return nodes


def run(tmp_path, made, nodes, outputs, checks):
    """A deck with a flat core that ties each node to VDD, ground or half through 1 kohm, and Q pins."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice not found"
    assert decks.CORE_EXTRACTED
    lines = ["toy core", f".param vdd={VDD}", ".subckt gombit_core VDD HALF"]
    for index, (node, level) in enumerate(nodes.items()):
        supply = {1: "VDD", 0: "0", 0.5: "HALF"}[level]
        lines.append(f"r{index} {node.removeprefix('xcore.')} {supply} 1k")
    lines += [".ends", "vvdd vdd 0 {vdd}", "vhalf half 0 {vdd/2}", "xcore vdd half gombit_core"]
    # Q holds the first read's word until P0 of the second read's frame, then the second's
    change = made.p0(2)
    for bit, (first, second) in enumerate(outputs):
        lines.append(f"vq{bit} q{bit} 0 pwl(0 {first * VDD} {decks.ns(change)} {first * VDD} "
                     f"{decks.ns(change + 50e-12)} {second * VDD})")
    stop = made.hold_at + 1e-9
    lines += [f".tran 1n {decks.ns(stop)}", ".control", "run", "let vtop = {vdd}".replace("{vdd}", str(VDD)),
              "let half = vtop / 2", *checks, ".endc", ".end"]
    deck = tmp_path / "toy.sp"
    deck.write_text("\n".join(lines) + "\n")
    done = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    printed = done.stdout + done.stderr
    return {match[1]: float(match[2]) for match in re.finditer(r"(?m)^(\w+) = (\S+)$", printed)}, printed


def reads():
    """Q's levels in the two reads, bit by bit: row 3's word, then row 4's."""
    return [[decks.bit(decks.checkerboard(row), bit) for row in (3, 4)] for bit in range(decks.BITS)]


def figures(tmp_path, nodes=None, outputs=None):
    made = plan()
    nodes = levels(made) if nodes is None else nodes
    outputs = reads() if outputs is None else outputs
    checks = decks.start_checks(made) + decks.data_checks(made) + decks.rail_checks(made.hold_at, bitlines=True)[0]
    return run(tmp_path, made, nodes, outputs, checks)


def test_every_node_at_its_level(tmp_path):
    found, printed = figures(tmp_path)
    assert found["ic_nodes"] == 2 * 16 * 16 + 2 * 16, printed
    assert found["hold_nodes"] == 512 and found["hold_errors"] == 0
    assert found["rail_nodes"] == 576 and found["undefined_nodes"] == 0
    assert found["bit_errors"] == 0


@pytest.mark.parametrize("row, side", [(3, "q"), (4, "qb")])
def test_a_cell_at_the_other_rail_is_counted(tmp_path, row, side):
    made = plan()
    nodes = levels(made)
    node = decks.cell_node(5, row, side)
    nodes[node] = 1 - nodes[node]
    found, printed = figures(tmp_path, nodes)
    assert found["ic_nodes"] == 543, printed
    assert found["hold_errors"] == 1
    assert found["undefined_nodes"] == 0


def test_a_node_between_the_rails_is_undefined(tmp_path):
    made = plan()
    nodes = levels(made)
    nodes[decks.latch_node(9, "q_int")] = 0.5
    found, printed = figures(tmp_path, nodes)
    assert found["undefined_nodes"] == 1, printed
    assert found["ic_nodes"] == 543


def test_a_missing_node_is_not_found(tmp_path):
    made = plan()
    nodes = levels(made)
    del nodes[decks.cell_node(15, 15, "qb")]
    found, printed = figures(tmp_path, nodes)
    assert found["ic_nodes"] == 543, printed
    assert found["rail_nodes"] == 575
    assert found["hold_nodes"] == 511


@pytest.mark.parametrize("bit, read", [(0, 0), (1, 0), (0, 1)])
def test_wrong_output_bits_are_counted_both_ways(tmp_path, bit, read):
    # row 3 reads 0 on bit 0 and 1 on bit 1, row 4 the opposite: a 0 read as 1 and a 1 read as 0 both count
    outputs = reads()
    outputs[bit][read] = 1 - outputs[bit][read]
    found, printed = figures(tmp_path, outputs=outputs)
    assert found["bit_errors"] == 1, printed

# Results table from signoff's values

from pathlib import Path

import pytest

from scripts import results_table

CASE = Path(__file__).parent / "cases" / "results"
LIMITS = """
[[corner]]
name = "tt"
[[corner]]
name = "fs_hot"
[[spec]]
name = "read_snm"
figure = "snm.read_snm_mv"
min = 30
unit = "mV"
samples = 30
statistic = "3sigma"
[[spec]]
name = "read_access"
figure = "access.t_read_ns"
max = 4.0
unit = "ns"
"""
CONFIG = """
include = "{limits}"
[[spec]]
name = "sense_offset"
figure = "sa.offset_mv"
max = 100
unit = "mV"
samples = 30
statistic = "3sigma"
"""


@pytest.fixture
def config(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG.format(limits=tmp_path / "limits.toml"))
    return tmp_path / "config.toml"


def cells(text, row):
    line = next(line for line in text.splitlines() if line.startswith(f"| {row}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


# pick the judged side of a 3 sigma pair, in either order

def test_min_row_takes_lower(config, capsys):
    assert results_table.main([str(config), str(CASE / "values.csv")]) == 0
    row = cells(capsys.readouterr().out, "read_snm")
    assert row[2:4] == ["150", "120"]
    assert row[1] == "≥ 30 mV"
    assert "mean - 3 sigma" in row[0]


def test_max_row_takes_higher(config, capsys):
    assert results_table.main([str(config), str(CASE / "values.csv")]) == 0
    row = cells(capsys.readouterr().out, "sense_offset")
    assert row[2:4] == ["40", "45"]
    assert "mean + 3 sigma" in row[0]


def test_corners_and_source(config, capsys):
    assert results_table.main([str(config), str(CASE / "values.csv")]) == 0
    text = capsys.readouterr().out
    assert text.splitlines()[0] == "| row | limit | tt | fs_hot | verdict | from |"
    assert cells(text, "read_access")[2:] == ["3.1", "3.3", "met", "extracted"]


def test_readme_between_markers(config, tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text(f"before\n{results_table.begin(config)}\nold\n{results_table.END}\nafter\n")
    assert results_table.main([str(config), str(CASE / "values.csv"), "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old" not in text and text.startswith("before\n") and text.endswith("after\n")
    assert "| read_access | ≤ 4 ns | 3.1 | 3.3 | met | extracted |" in text


# refuse what cannot be read

@pytest.mark.parametrize("content, message", [
    ("", "not a values.csv"),
    ("row,where,value,unit,netlist\n", "no values"),
    ("row,where,value\nread_snm,tt,1\n", "not a values.csv"),
    ("row,where,value,unit,netlist\nread_snm,tt,abc,mV,schematic\n", "not a number"),
])
def test_garbled_values_fail(config, tmp_path, capsys, content, message):
    values = tmp_path / "values.csv"
    values.write_text(content)
    assert results_table.main([str(config), str(values)]) == 1
    printed = capsys.readouterr()
    assert message in printed.err and not printed.out


def test_missing_files_fail(config, tmp_path, capsys):
    assert results_table.main([str(config), str(tmp_path / "none.csv")]) == 1
    assert "no such values file" in capsys.readouterr().err
    assert results_table.main([str(tmp_path / "none.toml"), str(CASE / "values.csv")]) == 1
    assert "no such configuration" in capsys.readouterr().err


def test_readme_without_markers_fails(config, tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("no table here\n")
    assert results_table.main([str(config), str(CASE / "values.csv"), "--readme", str(readme)]) == 1
    assert readme.read_text() == "no table here\n"


# the model's and the logic's rows name what they ran on

def test_sources_of_model_and_logic_rows():
    assert results_table.source({"figure": "model.t_read_ns"}, {"layout", "schematic"}) == "model, blocks on layout, schematic"
    assert results_table.source({"figure": "logic.failures"}, {"schematic"}) == "RTL"
    assert results_table.source({"figure": "flow.setup_slack_slow_ns"}, {"schematic"}) == "routed sequencer"
    assert results_table.source({"figure": "access.t_read_ns"}, {"schematic", "layout"}) == "layout, schematic"


# an unmet row is marked, whichever corner misses and on either side of its limit

@pytest.mark.parametrize("row, values, word", [
    ({"max": 4.0}, [3.1, 4.2], "**unmet**"),
    ({"max": 4.0}, [4.2, 3.1], "**unmet**"),
    ({"max": 4.0}, [3.1, 4.0], "met"),
    ({"min": 30}, [29.9, 150], "**unmet**"),
    ({"min": 30}, [150, 29.9], "**unmet**"),
    ({"min": 30}, [30, 150], "met"),
    ({"max": 2.5, "stretch": True}, [2.6], "**unmet**, stretch"),
])
def test_verdict(row, values, word):
    assert results_table.verdict(row, values) == word


# a bench that simulates a drawn cell says so, from its deck, an included file or its cell list

def test_drawn_cells(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    (tmp_path / "core.spice").write_text(".subckt core a\nxc a col16\n.ends\n")
    (tmp_path / "macro.sp").write_text("title\n.include core.spice\nxcore a core\n.end\n")
    (tmp_path / "cell.sp").write_text("title\nxcell a b bitcell\n.end\n")
    drawn = {"col16"}
    assert results_table.drawn_cells({"deck": "macro.sp"}, drawn) == {"col16"}
    assert results_table.drawn_cells({"deck": "cell.sp"}, drawn) == set()
    assert results_table.drawn_cells({"command": "x", "cell": ["col16", "wldrv"]}, drawn) == {"col16"}
    assert results_table.drawn_cells({"command": "x", "cell": "wldrv"}, drawn) == set()
    # a deck that places a drawn core is on the core's extraction, not on the column's it includes
    (tmp_path / "drawn.sp").write_text("title\n.include core.spice\nxcore a core\n.end\n")
    assert results_table.drawn_cells({"deck": "drawn.sp"}, {"col16", "core"}) == {"core"}
    assert results_table.drawn_cells({"deck": "macro.sp"}, {"col16", "core"}) == {"core"}
    assert results_table.source({"figure": "func.bit_errors"}, {"schematic"}, {"col16"}) == \
        "extracted col16, rest schematic"
    assert results_table.source({"figure": "snm.read_snm_mv"}, {"schematic"}, set()) == "schematic"

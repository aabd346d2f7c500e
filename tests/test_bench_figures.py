# Bench figures from run logs

import pytest

from scripts import bench_figures


def runs(tmp_path, logs):
    for corner, text in logs.items():
        (tmp_path / "access" / corner).mkdir(parents=True)
        (tmp_path / "access" / corner / "run.log").write_text(text)
    return tmp_path


def rows(text):
    return {line.split("|")[1].strip(): [cell.strip() for cell in line.strip("|").split("|")[1:]]
            for line in text.splitlines()[2:]}


# take each corner's own figure, in the kit's corner order

def test_known_values(tmp_path, capsys):
    spec = runs(tmp_path, {"ss_cold": "t_read_ns = 3.77\nsplit_mv = 1004.6\n", "tt": "split_mv = 1195.3\nt_read_ns = 3.27\n"})
    assert bench_figures.main([str(spec), "access", "t_read_ns", "split_mv"]) == 0
    text = capsys.readouterr().out
    assert text.splitlines()[0] == "| figure | tt | ss_cold |"
    assert rows(text) == {"access.t_read_ns": ["3.27", "3.77"], "access.split_mv": ["1195", "1005"]}


def test_last_line_wins(tmp_path, capsys):
    spec = runs(tmp_path, {"tt": "t_read_ns = 9.9\nnoise\nt_read_ns = 3.27\n"})
    assert bench_figures.main([str(spec), "access", "t_read_ns"]) == 0
    assert rows(capsys.readouterr().out)["access.t_read_ns"] == ["3.27"]


def test_similar_name_not_taken(tmp_path, capsys):
    spec = runs(tmp_path, {"tt": "t_read_1ph_ns = 2.0\n"})
    assert bench_figures.main([str(spec), "access", "t_read_ns"]) == 1
    assert "no line 't_read_ns = number'" in capsys.readouterr().err


# refuse what cannot be read

@pytest.mark.parametrize("logs, message", [
    ({"tt": "t_read_ns = abc\n"}, "not a number"),
    ({"tt": ""}, "no line"),
    ({}, "no corner folder"),
])
def test_garbled_fails(tmp_path, capsys, logs, message):
    spec = runs(tmp_path, logs)
    assert bench_figures.main([str(spec), "access", "t_read_ns"]) == 1
    printed = capsys.readouterr()
    assert message in printed.err and not printed.out


def test_missing_log_fails(tmp_path, capsys):
    (tmp_path / "access" / "tt").mkdir(parents=True)
    assert bench_figures.main([str(tmp_path), "access", "t_read_ns"]) == 1
    assert "no such run log" in capsys.readouterr().err


def test_readme_between_markers(tmp_path, capsys):
    spec = runs(tmp_path, {"tt": "t_read_ns = 3.27\n"})
    readme = tmp_path / "README.md"
    readme.write_text(f"a\n{bench_figures.begin('access')}\nold\n{bench_figures.END}\nb\n")
    assert bench_figures.main([str(spec), "access", "t_read_ns", "--readme", str(readme)]) == 0
    text = readme.read_text()
    assert "old" not in text and "| access.t_read_ns | 3.27 |" in text and text.endswith("b\n")


def test_seconds_from_timestamps(tmp_path, capsys):
    import os
    spec = runs(tmp_path, {"tt": "x = 1\n", "fs_hot": "x = 1\n"})
    for corner, took in (("tt", 125), ("fs_hot", 40)):
        deck = spec / "access" / corner / "run.sp"
        deck.write_text("deck\n")
        os.utime(deck, (1000, 1000))
        os.utime(spec / "access" / corner / "run.log", (1000 + took, 1000 + took))
    assert bench_figures.main([str(spec), "access", "dnm", "--seconds"]) == 1
    assert "dnm: no run" in capsys.readouterr().err
    assert bench_figures.main([str(spec), "access", "--seconds", "access"]) == 0
    assert "| access | 125 s |  |  |  | 40 s |" in capsys.readouterr().out


# a command bench writes command.log

def test_command_log(tmp_path, capsys):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / "command.log").write_text("model: periphery block\nt_read_ns = 3.22\n")
    assert bench_figures.main([str(tmp_path), "model", "t_read_ns"]) == 0
    assert rows(capsys.readouterr().out)["model.t_read_ns"] == ["3.22"]

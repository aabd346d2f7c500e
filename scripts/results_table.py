#!/usr/bin/env python3
"""Results table from signoff's values.csv."""

import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

END = "<!-- end of results table -->"


def begin(config):
    return f"<!-- results of {config}: typed out by scripts/results_table.py -->"


class TableError(ValueError):
    pass


def read_rows(config):
    """Spec rows of a configuration and the files it includes, in order: name -> row."""
    rows, corners, _ = read_config(config)
    return rows, corners


def read_config(config):
    """Spec rows, corners, and per bench the drawn cells it simulates (name -> set)."""
    rows, seen, corners, benches, drawn = {}, set(), [], [], set()
    pending = [Path(config)]
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        if not path.is_file():
            raise TableError(f"{path}: no such configuration")
        data = tomllib.loads(path.read_text())
        if "include" in data:
            pending.append(Path(data["include"]))
        corners += [corner["name"] for corner in data.get("corner", [])]
        for row in data.get("spec", []):
            rows[row["name"]] = row
        benches += data.get("bench", [])
        drawn |= {cell["name"] for cell in data.get("cell", []) if "layout" in cell}
    return rows, corners, {bench["name"]: drawn_cells(bench, drawn) for bench in benches}


def instantiated(text, names):
    """The names among `names` that an instance line of a SPICE text places."""
    return {name for name in names if re.search(rf"(?im)^x\S*\s.*\s{re.escape(name)}\s*$", text)}


def drawn_cells(bench, drawn):
    """Drawn cells that a bench simulates: named in its cell list, or placed by its deck, or, where
    the deck places none, by a file the deck includes, one level down; a drawn cell that the deck
    places hides the drawn cells inside it, as signoff simulates its extraction whole."""
    cells = bench.get("cell", [])
    found = {name for name in ([cells] if isinstance(cells, str) else cells) if name in drawn}
    deck = Path(bench.get("deck", ""))
    if bench.get("deck") and deck.is_file():
        text = deck.read_text()
        placed = instantiated(text, drawn)
        if not placed:
            for match in re.finditer(r"^\.include\s+(\S+)", text, re.M | re.I):
                included = Path(match.group(1))
                if included.is_file():
                    placed |= instantiated(included.read_text(), drawn)
        found |= placed
    return found


def read_values(path):
    """(row, corner) -> list of (value, netlist) from a values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such values file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit", "netlist"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values.csv (columns {reader.fieldnames})")
        for number, record in enumerate(reader, 2):
            corner = record["where"].split(",")[0].strip()
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value '{record['value']}' is not a number") from None
            values.setdefault((record["row"], corner), []).append((value, record["netlist"]))
    if not values:
        raise TableError(f"{path}: no values")
    return values


def judged(row, found):
    """The value the row is judged on: the lowest for a min row, the highest for a max row."""
    numbers = [value for value, _ in found]
    return min(numbers) if "min" in row else max(numbers)


# Rows whose bench is no transistor run say what they ran on; the model's blocks ran on the netlists
# signoff names.
OWN_SOURCES = {"model": "model", "logic": "RTL", "reset": "RTL", "flow": "routed sequencer"}


def source(row, netlists, drawn=frozenset()):
    """What a row ran on; where signoff says schematic but the bench simulates a drawn cell, the
    cell's extraction stood in for it and the rest was schematic."""
    bench = row.get("figure", "").split(".")[0]
    ran_on = ", ".join(sorted(netlists))
    if drawn and netlists == {"schematic"}:
        ran_on = f"extracted {', '.join(sorted(drawn))}, rest schematic"
    if bench == "model":
        return f"model, blocks on {ran_on}"
    return OWN_SOURCES.get(bench, ran_on)


def verdict(row, judged_values):
    """met or unmet over every corner that ran; a stretch row says so."""
    low, high = row.get("min"), row.get("max")
    met = all((low is None or value >= low) and (high is None or value <= high) for value in judged_values)
    word = "met" if met else "**unmet**"
    return f"{word}, stretch" if row.get("stretch") else word


def number(value):
    return f"{value:.4g}"


def table(rows, corners, values, drawn=None):
    drawn = drawn or {}
    lines = ["| row | limit | " + " | ".join(corners) + " | verdict | from |",
             "|---|---|" + "---|" * len(corners) + "---|---|"]
    for name, row in rows.items():
        cells, sources, judged_values = [], set(), []
        for corner in corners:
            found = values.get((name, corner))
            if found:
                judged_values.append(judged(row, found))
                cells.append(number(judged_values[-1]))
                sources |= {netlist for _, netlist in found}
            else:
                cells.append("")
        if not sources:
            continue
        bench = row.get("figure", "").split(".")[0]
        limit = f"≥ {number(row['min'])}" if "min" in row else f"≤ {number(row['max'])}"
        label = f"{name} (stretch)" if row.get("stretch") else name
        if row.get("samples") and row.get("statistic") == "3sigma":
            label += ", mean " + ("- " if "min" in row else "+ ") + "3 sigma"
        lines.append(f"| {label} | {limit} {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {verdict(row, judged_values)} | {source(row, sources, drawn.get(bench, set()))} |")
    return "\n".join(lines)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("config", help="signoff configuration, such as signoff/gombit.toml")
    parser.add_argument("values", help="spec/values.csv of a signoff run of that configuration")
    parser.add_argument("--readme", type=Path, help="replace the table between the markers in this file")
    options = parser.parse_args(arguments)
    try:
        rows, corners, drawn = read_config(options.config)
        text = table(rows, corners, read_values(options.values), drawn)
        if options.readme:
            old = options.readme.read_text()
            start = begin(options.config)
            pattern = re.compile(re.escape(start) + r".*?" + re.escape(END), re.S)
            if not pattern.search(old):
                raise TableError(f"{options.readme}: no results table markers for {options.config}")
            options.readme.write_text(pattern.sub(lambda _: f"{start}\n{text}\n{END}", old))
    except (TableError, tomllib.TOMLDecodeError, KeyError, OSError) as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

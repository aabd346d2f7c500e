#!/usr/bin/env python3
"""Sequencer cells on transistors against the kit's Liberty.

Runs the kit's sg13g2_lgcp_1 (the sense clock gate, which the kit marks dont_use) in ngspice at the
kit's slow (ss, 1.08 V, 125 C) and fast (ff, 1.32 V, -40 C) Liberty conditions and compares what the
sequencer relies on with the Liberty tables of the same corner at one grid point: CLK to GCLK, rising
and falling, and the setup of GATE before the CLK rise, for a rising and a falling GATE. Inputs are
straight ramps of the Liberty's slew (20 to 80%), delays count from 50% to 50%, as the Liberty's
thresholds say. A setup is the least lead of GATE before CLK for which GCLK still rises within 10%
of its delay with a long lead (rising GATE), or stays under 10% of the supply (falling GATE), found
by bisection in a fixed number of steps. The kit's Liberty sets the rising GATE's setup nearer the
point where the gate no longer opens, so the check also finds that least lead, and the rising setup
holds when the flow's setup slack on the sense gate (flow/sta.tcl's report of that corner) covers
what the 10% setup asks beyond the Liberty's.

It also measures the project's line driver (drv) at the slow condition: its input capacitance (the
charge its input draws over a full swing, divided by the swing) and its delay from input to line,
50% to 50%, into the line's real load: 16 drawn columns on PCH_B, SAE and WE (SAE with its two
drivers) and the row decoder on WLEN. The sequencer's SDC takes its output load and budget from
these figures.

Exits non-zero when a run fails, a figure or report is missing, or the transistors are slower than
the Liberty by more than the tolerance (10% or 5 ps, the larger) where no slack covers it.
"""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
MODELS = "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {
    "slow": {"process": "mos_ss", "vdd": 1.08, "temp": 125, "lib": "sg13g2_stdcell_slow_1p08V_125C.lib"},
    "fast": {"process": "mos_ff", "vdd": 1.32, "temp": -40, "lib": "sg13g2_stdcell_fast_1p32V_m40C.lib"},
}
GATE_CELL = "sg13g2_lgcp_1"
# Liberty grid points compared: the smallest slews, and the two smallest loads (the SAE line's two
# drivers present about 6 fF)
SLEW_INDEX = 0
LOAD_INDEXES = (0, 1)
PUSHOUT = 0.10
GLITCH_SHARE = 0.10
SETUP_RANGE_NS = (-0.3, 0.7)
SETUP_STEPS = 12
TOLERANCE_SHARE, TOLERANCE_NS = 0.10, 0.005
SLEW_SHARE = 0.6
NGSPICE_ERROR = re.compile(r"(?i)(^error|\berror:|timestep too small|singular matrix|no such|not found|cannot)")


class TimingError(Exception):
    pass


# Liberty

def liberty_group(text, head):
    """Body of the first group whose header matches the regular expression head, by brace count."""
    match = re.search(head, text)
    if not match:
        return None
    start = text.index("{", match.end() - 1)
    depth = 0
    for index in range(start, len(text)):
        if text[index] == "{":
            depth += 1
        elif text[index] == "}":
            depth -= 1
            if depth == 0:
                return text[start + 1:index]
    raise TimingError(f"unbalanced braces after '{match.group(0)}'")


def numbers(text):
    try:
        return [float(word) for word in re.split(r"[,\s\\]+", text.replace('"', " ")) if word]
    except ValueError:
        raise TimingError(f"not a list of numbers: {text[:60]}") from None


def liberty_table(text, cell, pin, related, table, timing_type=None):
    """(index_1, index_2, rows) of one timing table of a cell's pin."""
    body = liberty_group(text, rf"\bcell\s*\(\s*\"?{cell}\"?\s*\)\s*\{{")
    if body is None:
        raise TimingError(f"no cell {cell} in the Liberty")
    pin_body = liberty_group(body, rf"\bpin\s*\(\s*\"?{pin}\"?\s*\)\s*\{{")
    if pin_body is None:
        raise TimingError(f"no pin {pin} in {cell}")
    rest = pin_body
    while True:
        timing = liberty_group(rest, r"\btiming\s*\(\s*\)\s*\{")
        if timing is None:
            raise TimingError(f"no {table} of {cell}/{pin} from {related}" + (f" ({timing_type})" if timing_type else ""))
        rest = rest[rest.index(timing) + len(timing):]
        if not re.search(rf"related_pin\s*:\s*\"?{related}\"?\s*;", timing):
            continue
        kind = re.search(r"timing_type\s*:\s*(\w+)\s*;", timing)
        if timing_type and (not kind or kind[1] != timing_type):
            continue
        if not timing_type and kind and kind[1] not in ("combinational", "rising_edge"):
            continue
        group = liberty_group(timing, rf"\b{table}\s*\([^)]*\)\s*\{{")
        if group is None:
            continue
        index_1 = re.search(r"index_1\s*\(\s*\"([^\"]*)\"", group)
        index_2 = re.search(r"index_2\s*\(\s*\"([^\"]*)\"", group)
        values = re.search(r"values\s*\((.*?)\)\s*;", group, flags=re.S)
        if not (index_1 and index_2 and values):
            raise TimingError(f"{cell}/{pin} {table}: index or values missing")
        first, second = numbers(index_1[1]), numbers(index_2[1])
        flat = numbers(values[1])
        if len(flat) != len(first) * len(second):
            raise TimingError(f"{cell}/{pin} {table}: {len(flat)} values for a {len(first)} by {len(second)} table")
        rows = [flat[row * len(second):(row + 1) * len(second)] for row in range(len(first))]
        return first, second, rows


# measurement

def bisect(passes, low, high, steps):
    """Least value in [low, high] for which passes(value) holds, assuming it holds above some point.

    The bracket must fail at low and hold at high, or the search says so instead of returning an end.
    """
    if passes(low):
        raise TimingError(f"already holds at the low end {low}")
    if not passes(high):
        raise TimingError(f"does not hold at the high end {high}")
    for _ in range(steps):
        middle = (low + high) / 2
        if passes(middle):
            high = middle
        else:
            low = middle
    return high


def worse_than(measured, table):
    """True when a transistor figure exceeds its Liberty value by more than the tolerance."""
    return measured - table > max(TOLERANCE_NS, TOLERANCE_SHARE * abs(table))


def figures(output, names):
    found = {}
    for name in names:
        match = re.findall(rf"(?im)^\s*{name}\s*=\s*(\S+)", output)
        if not match:
            raise TimingError(f"no value printed for {name}")
        try:
            found[name] = float(match[-1])
        except ValueError:
            raise TimingError(f"{name} = {match[-1]} is not a number") from None
    return found


# ngspice

class Spice:
    def __init__(self, folder, corner, pdk, name=None):
        self.folder, self.corner, self.pdk = Path(folder), CORNERS[corner], Path(pdk)
        self.name = name or corner
        models = self.pdk / MODELS
        spiceinit = models / ".spiceinit"
        if not spiceinit.is_file():
            raise TimingError(f"no {spiceinit}")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
        self.count = 0

    def header(self):
        c = self.corner
        return [f".lib {self.pdk / MODELS}/models/cornerMOSlv.lib {c['process']}",
                f".include {self.pdk / CELLS}/spice/sg13g2_stdcell.spice",
                f".temp {c['temp']}", f".param vdd={c['vdd']}", ".csparam vtop={vdd}", ".option method=gear"]

    def run(self, title, lines):
        self.count += 1
        deck = self.folder / f"{self.name}_{self.count:03d}.sp"
        deck.write_text("\n".join([f"* {title}", *self.header(), *lines, ".end"]) + "\n")
        environment = dict(os.environ, PDK_ROOT=str(self.pdk), PDK="ihp-sg13g2")
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, capture_output=True, text=True,
                                  env=environment)
        except FileNotFoundError:
            raise TimingError("ngspice not found") from None
        output = done.stdout + done.stderr
        deck.with_suffix(".log").write_text(output)
        problems = [line for line in output.splitlines() if NGSPICE_ERROR.search(line)]
        if done.returncode or problems:
            raise TimingError(f"ngspice failed in {deck}: {(problems or ['exit code %d' % done.returncode])[0]}")
        return output


def ramp(start_ns, slew_ns, rising):
    """PWL points of a straight ramp whose 20-80% time is the Liberty slew, centred on start_ns."""
    full = slew_ns / SLEW_SHARE
    low, high = ("0", "{vdd}") if rising else ("{vdd}", "0")
    return f"{start_ns - full / 2:.5f}n {low} {start_ns + full / 2:.5f}n {high}"


def gate_delays(spice, slew_ns, load_pf):
    """CLK to GCLK, rising and falling, with GATE held high."""
    clock = f"pwl(0 0 {ramp(1.0, slew_ns, True)} {ramp(3.0, slew_ns, False)})"
    lines = ["vdd vdd 0 {vdd}", f"vclk clk 0 {clock}", "vgate gate 0 {vdd}",
             f"x1 gclk clk gate vdd 0 {GATE_CELL}", f"cload gclk 0 {load_pf}p",
             ".tran 1p 5n", ".control", "run", "let half = vtop / 2",
             "meas tran t_rise trig v(clk) val=$&half rise=1 targ v(gclk) val=$&half rise=1",
             "meas tran t_fall trig v(clk) val=$&half fall=1 targ v(gclk) val=$&half fall=1",
             'echo "delay_rise = $&t_rise"', 'echo "delay_fall = $&t_fall"', ".endc"]
    found = figures(spice.run("lgcp_1 CLK to GCLK", lines), ["delay_rise", "delay_fall"])
    return found["delay_rise"] * 1e9, found["delay_fall"] * 1e9


def gate_response(spice, lead_ns, rising, gate_slew_ns, clock_slew_ns):
    """GCLK's delay after the CLK rise (rising GATE) or its peak (falling GATE), GATE's 50% point
    lead_ns ahead of the CLK rise's."""
    edge = 3.0
    clock = f"pwl(0 0 {ramp(edge, clock_slew_ns, True)} {ramp(edge + 1.0, clock_slew_ns, False)})"
    gate = f"pwl(0 {'0' if rising else '{vdd}'} {ramp(edge - lead_ns, gate_slew_ns, rising)})"
    lines = ["vdd vdd 0 {vdd}", f"vclk clk 0 {clock}", f"vgate gate 0 {gate}",
             f"x1 gclk clk gate vdd 0 {GATE_CELL}", "cload gclk 0 1f",
             f".tran 1p {edge + 1.5}n", ".control", "run", "let half = vtop / 2"]
    if rising:
        lines += [f"meas tran t_clk when v(clk)=$&half rise=1", f"meas tran peak max v(gclk) from={edge}n to={edge + 0.9}n",
                  "if peak > half", f"  meas tran t_out when v(gclk)=$&half rise=1 td={edge - 0.5}n",
                  "  let delay = t_out - t_clk", "else", "  let delay = 1", "end",
                  'echo "response = $&delay"', ".endc"]
        return figures(spice.run("lgcp_1 GATE rising before CLK", lines), ["response"])["response"] * 1e9
    lines += [f"meas tran peak max v(gclk) from={edge - 0.2}n to={edge + 0.9}n", 'echo "response = $&peak"', ".endc"]
    return figures(spice.run("lgcp_1 GATE falling before CLK", lines), ["response"])["response"]


def gate_setups(spice, gate_slew_ns, clock_slew_ns):
    """Least GATE lead before CLK that opens the gate within 10% of its delay, that opens it at all
    (rising GATE), and that keeps it shut (falling GATE); and GCLK's delay with a long lead."""
    vdd = spice.corner["vdd"]
    settled = gate_response(spice, 1.0, True, gate_slew_ns, clock_slew_ns)
    if not 0 < settled < 1:
        raise TimingError(f"GCLK did not follow CLK with GATE high long before: {settled} ns")
    low, high = SETUP_RANGE_NS
    rise = bisect(lambda lead: gate_response(spice, lead, True, gate_slew_ns, clock_slew_ns) <= settled * (1 + PUSHOUT),
                  low, high, SETUP_STEPS)
    opens = bisect(lambda lead: gate_response(spice, lead, True, gate_slew_ns, clock_slew_ns) < 1, low, high, SETUP_STEPS)
    fall = bisect(lambda lead: gate_response(spice, lead, False, gate_slew_ns, clock_slew_ns) < GLITCH_SHARE * vdd,
                  low, high, SETUP_STEPS)
    return rise, opens, fall, settled


def gate_slack(report):
    """Setup slack of the sense gate's clock gating check, from a flow/sta.tcl path report."""
    try:
        text = Path(report).read_text()
    except OSError as error:
        raise TimingError(f"flow timing report: {error}") from None
    for path in text.split("Startpoint:")[1:]:
        if re.search(r"Endpoint:\s*sense_gate\s*\(rising clock gating-check", path):
            slack = re.search(r"^\s*(-?[0-9.]+)\s+slack \((MET|VIOLATED)\)", path, flags=re.M)
            if not slack:
                raise TimingError(f"{report}: the sense gate's path has no slack line")
            return float(slack[1])
    raise TimingError(f"{report}: no setup path to the sense gate's clock gating check")


def line_driver(spice, build):
    """drv's input capacitance and delay into each line, with the line's real load."""
    column = build / "extracted" / "col16.spice"
    leaves = [build / "netlist" / f"{name}.spice" for name in ("drv", "abuf", "nand2", "nand3", "inv", "wldrv")]
    missing = [str(path) for path in [column, *leaves] if not path.is_file()]
    if missing:
        raise TimingError(f"missing: {', '.join(missing)}; run make all")
    results = {}
    idle = {"pch_b": "0", "sae": "0", "we": "0"}
    for line, drivers in (("pch_b", 1), ("sae", 2), ("we", 1), ("wlen", 1)):
        lines = [f".include {path}" for path in [column, *leaves]] + [f".include {ROOT / 'netlist' / 'rowdec.spice'}"]
        lines += ["vdd vdd 0 {vdd}", f"vin in 0 pwl(0 0 {ramp(1.0, 0.1, True)} {ramp(3.0, 0.1, False)})"]
        lines += [f"xd{index} in {line}_line vdd 0 drv" for index in range(drivers)]
        for other, level in idle.items():
            if other != line:
                lines.append(f"v{other} {other}_line 0 {level}")
        lines += ["vword wl 0 0", "vdata d 0 0"]
        for index in range(16):
            lines.append(f"xc{index} bl{index} blb{index} {' '.join(['wl'] * 16)} pch_b_line we_line sae_line d q{index} "
                         "vdd 0 col16")
        lines += ["va a 0 0", "xrow a a a a wlen_line " + " ".join(f"wl_row{row}" for row in range(16)) + " vdd 0 rowdec"]
        if line != "wlen":
            lines.append("vwlen wlen_line 0 0")
        else:
            lines.append("cwire wlen_line 0 3f")
        # start the cells and latches from a state, as the macro decks do
        for index in range(16):
            lines += [f".ic v(bl{index})={{vdd}} v(blb{index})={{vdd}} v(xc{index}.q_int)=0 v(xc{index}.qb_int)={{vdd}}"]
            lines += [f".ic v(xc{index}.xcell{row}_q)=0 v(xc{index}.xcell{row}_qb)={{vdd}}" for row in range(16)]
        lines += [
                  ".tran 2p 5n", ".control", "run", "let half = vtop / 2",
                  f"meas tran t_rise trig v(in) val=$&half rise=1 targ v({line}_line) val=$&half rise=1",
                  f"meas tran t_fall trig v(in) val=$&half fall=1 targ v({line}_line) val=$&half fall=1",
                  "meas tran charge integ i(vin) from=0.5n to=2n",
                  "let c_in = -charge / vtop", 'echo "c_in = $&c_in"',
                  'echo "delay_rise = $&t_rise"', 'echo "delay_fall = $&t_fall"', ".endc"]
        found = figures(spice.run(f"line driver into {line}", lines), ["c_in", "delay_rise", "delay_fall"])
        results[line] = (found["c_in"] * 1e15, found["delay_rise"] * 1e9, found["delay_fall"] * 1e9)
        if min(results[line]) <= 0:
            raise TimingError(f"line driver into {line}: {results[line]} is not positive")
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--build", default=str(ROOT / "build"), help="the project's build folder")
    parser.add_argument("--work", help="where the decks run (default: a new folder under build/cell_timing)")
    parser.add_argument("--sta", default=str(ROOT / "build" / "flow" / "orfs" / "sta"),
                        help="flow/sta.tcl's reports (paths_setup_slow.rpt, paths_setup_fast.rpt)")
    arguments = parser.parse_args(argv)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    build = Path(arguments.build)
    if arguments.work:
        work = Path(arguments.work)
    else:
        (build / "cell_timing").mkdir(parents=True, exist_ok=True)
        work = Path(tempfile.mkdtemp(prefix="run_", dir=build / "cell_timing"))
    failures = []
    rows = []
    try:
        for corner in CORNERS:
            spice = Spice(work, corner, pdk)
            text = (pdk / CELLS / "lib" / CORNERS[corner]["lib"]).read_text()
            slews, loads, rise = liberty_table(text, GATE_CELL, "GCLK", "CLK", "cell_rise")
            _, _, fall = liberty_table(text, GATE_CELL, "GCLK", "CLK", "cell_fall")
            slew = slews[SLEW_INDEX]
            for load_index in LOAD_INDEXES:
                load = loads[load_index]
                measured = gate_delays(spice, slew, load)
                for edge, value, table in (("rise", measured[0], rise), ("fall", measured[1], fall)):
                    rows.append((corner, f"CLK to GCLK {edge}, slew {slew} ns, load {load * 1000:g} fF", value,
                                 table[SLEW_INDEX][load_index], None, ""))
            gate_slews, clock_slews, setup_rise = liberty_table(text, GATE_CELL, "GATE", "CLK", "rise_constraint", "setup_rising")
            _, _, setup_fall = liberty_table(text, GATE_CELL, "GATE", "CLK", "fall_constraint", "setup_rising")
            rise_ns, opens_ns, fall_ns, settled = gate_setups(spice, gate_slews[SLEW_INDEX], clock_slews[SLEW_INDEX])
            slews_text = f"slews {gate_slews[SLEW_INDEX]} ns"
            table_rise = setup_rise[SLEW_INDEX][SLEW_INDEX]
            slack = gate_slack(Path(arguments.sta) / f"paths_setup_{corner}.rpt")
            late = gate_response(spice, table_rise, True, gate_slews[SLEW_INDEX], clock_slews[SLEW_INDEX]) - settled
            rows.append((corner, f"GATE setup, rising, GCLK within 10% of its delay, {slews_text}", rise_ns, table_rise,
                         "holds" if rise_ns - table_rise < slack else "not covered by the flow's slack",
                         f"the flow's slack on the gate is {slack:.4f} ns"))
            rows.append((corner, f"GATE setup, rising, least lead that opens the gate, {slews_text}", opens_ns,
                         table_rise, "holds" if opens_ns < table_rise else "the gate fails at the Liberty's setup",
                         f"at the Liberty's setup GCLK comes {late * 1000:.1f} ps late"))
            rows.append((corner, f"GATE setup, falling, GCLK under 10% of the supply, {slews_text}", fall_ns,
                         setup_fall[SLEW_INDEX][SLEW_INDEX], None, ""))
        drivers = line_driver(Spice(work, "slow", pdk, "drv_slow"), build)
    except (TimingError, OSError) as error:
        print(f"cell_timing: {error}", file=sys.stderr)
        return 1

    print(f"# {GATE_CELL} on transistors against the kit's Liberty, in ns (decks in {work})")
    print("| corner | figure | ngspice | Liberty | verdict |")
    print("|---|---|---|---|---|")
    for corner, name, value, table, verdict, note in rows:
        if verdict is None:
            verdict = "slower than the Liberty" if worse_than(value, table) else "holds"
        if verdict != "holds":
            failures.append(f"{corner} {name}")
        print(f"| {corner} | {name} | {value:.4f} | {table:.4f} | {verdict}{'; ' + note if note else ''} |")
    print()
    print("# line driver (drv) at the slow condition: input capacitance in fF, delay to its line in ns")
    print("| line | drivers' input capacitance | delay rising | delay falling |")
    print("|---|---|---|---|")
    for line, (c_in, rise_ns, fall_ns) in drivers.items():
        count = 2 if line == "sae" else 1
        print(f"| {line} | {c_in:.2f} ({count} driver{'s' if count > 1 else ''}) | {rise_ns:.4f} | {fall_ns:.4f} |")
    if failures:
        print(f"cell_timing: transistors slower than the Liberty: {'; '.join(failures)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

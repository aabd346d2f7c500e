"""Sense threshold bench writer

Types out benches/sa.sp: the sense amplifier's split thresholds on the drawn column, found by a
bisection on the bitline split in one ngspice transient. Each trial takes two sense cycles: a decisive
sense at the far end of the bracket puts the SR latch in the state that a ramp meets (Q low on the way
up, Q high on the way down), the split then moves to the trial's value, and the next sense either
turns Q over or leaves it. The transient pauses after each trial, and the control section sets
the next trial's split on the bitline sources before it resumes.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).absolute().parents[1]
DECK = ROOT / "benches" / "sa.sp"

BRACKET_MV = 138.0
STEPS = 9
RESOLUTION_MV = 2 * BRACKET_MV / 2 ** STEPS
TRIALS = STEPS + 2
# a Q level within this share of VDD from a rail is decided
RAIL_SHARE = 0.1
# the bitline split as the trial sense's clock starts to rise must lie this close to the trial's value
# (mV); at SAE's half rise the sense amplifier's kickback has already moved it
SETTLE_MV = 0.05
# a value before its measure, far from any level, time or split that a measure gives
MISSING = -1e9

# one trial (ns from its decisive sense's clock edge): the split moves to the trial's value once the
# decisive sense's SAE has fallen, the trial sense's clock rises 1.75 ns after the decisive one's, the
# split moves back once the trial's SAE has fallen, and Q is read 2.45 ns after the trial sense's clock
# edge, just before the next trial's decisive sense. SAE is high for the CLK-high half of the macro's
# 1.25 ns phase; the decisive and trial senses stand 0.5 ns further apart than one phase, since a move
# of up to 276 mV must come within SETTLE_MV before the trial sense: on the thin column (about 18 fF a
# bitline through 1 kohm) 0.45 ns of settling left three of 30 samples 0.05 to 0.06 mV short at
# ss_cold, and the cycle now gives 0.7 ns. At ss_cold a decision within a millivolt of the threshold
# ends late in the SAE pulse and Q reaches its rail about 1.7 ns after the clock edge.
CLOCK_START_NS = 0.2
HIGH_NS = 0.575
EDGE_NS = 0.05
CYCLE_NS = 1.75
TRIAL_NS = 4.25
MOVE_NS = 1.0
MOVE_EDGE_NS = 0.05
BACK_NS = 2.8
BEFORE_NS = 1.7
AFTER_NS = 4.2
PAUSE_NS = 4.21
# the transient's largest step: at 0.1 ns one mismatch sample at ff_hot stopped on a timestep too
# small in a near-threshold decision (doc/failures.md)
STEP_NS = 0.05


def column():
    """The drawn column with its SAE drivers and Q load, the default sense path."""
    lines = ["* sense enable: the CLK-high half of each 1.25 ns phase, through the two line drivers in parallel",
             "* that drive SAE in the macro",
             "xdsae clk sae vdd 0 drv",
             "xdsae2 clk sae vdd 0 drv",
             "* the other 15 columns on the SAE line: 6.75 fF each, the charge one drawn column's SAE pin takes",
             "* on a 100 ps rising edge at tt over VDD (8.09 fC, extracted column with its wire, development run)",
             "csae_other sae 0 101f",
             "",
             "* the drawn column: wordlines low, precharge off, no write (WE low, D held low); its SR latch and",
             "* output buffer drive Q into the macro's output load",
             "xcol bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vdd 0 sae 0 q vdd 0 col16",
             "cq q 0 10f",
             "xload qload q vdd 0 sg13g2_inv_1",
             "",
             "* cells in a checkerboard, so that as many hold 0 on BL as on BLB; the latch starts with Q low"]
    for row in range(0, 16, 2):
        lines.append(f".ic v(xcol.xcell{row}.q)=0 v(xcol.xcell{row}.qb)={{vdd}} "
                     f"v(xcol.xcell{row + 1}.q)={{vdd}} v(xcol.xcell{row + 1}.qb)=0")
    lines.append(".ic v(xcol.q_int)=0 v(xcol.qb_int)={vdd}")
    return lines


def ns(value):
    return f"{value:.6g}n"


def decisive_mv(trial):
    """The split of a trial's decisive sense: the bracket's negative end on the way up, its positive end
    on the way down."""
    return -BRACKET_MV if trial < TRIALS else BRACKET_MV


def schedule():
    """The half split's PWL points (ns, mV of split): each trial's decisive level and, in its slots,
    the trial's split; a slot holds the decisive level until the control section sets it."""
    points = [(0.0, decisive_mv(0))]
    for trial in range(2 * TRIALS):
        start = CLOCK_START_NS + trial * TRIAL_NS
        level, after = decisive_mv(trial), decisive_mv(min(trial + 1, 2 * TRIALS - 1))
        points += [(start + MOVE_NS, level), (start + MOVE_NS + MOVE_EDGE_NS, level),
                   (start + BACK_NS, level), (start + BACK_NS + MOVE_EDGE_NS, after)]
    return points


def slots(trial):
    """Indices of a trial's two split values in the source's PWL vector (time, value, time, ...)."""
    return 8 * trial + 5, 8 * trial + 7


def clock():
    """The sense clock: a decisive pulse and a trial pulse a trial, one continuation line a trial."""
    lines = ["vclk clk_src 0 pwl(0 0"]
    for trial in range(2 * TRIALS):
        points = []
        for rise in (CLOCK_START_NS + trial * TRIAL_NS, CLOCK_START_NS + trial * TRIAL_NS + CYCLE_NS):
            points += [f"{ns(rise)} 0", f"{ns(rise + EDGE_NS)} {{vdd}}", f"{ns(rise + EDGE_NS + HIGH_NS)} {{vdd}}",
                       f"{ns(rise + 2 * EDGE_NS + HIGH_NS)} 0"]
        lines.append("+ " + " ".join(points))
    return lines[:-1] + [lines[-1] + ")"]


def pwl(name, node, sign):
    """A bitline source: one continuation line a trial, each point a time and a half split in volts."""
    points = [f"{ns(time)} {sign * split / 2000:.6g}" for time, split in schedule()]
    lines = [f"{name} {node} cm pwl({points[0]}"]
    lines += ["+ " + " ".join(points[start:start + 4]) for start in range(1, len(points), 4)]
    return lines[:-1] + [lines[-1] + ")"]


def trial_lines(name):
    """Control lines of one trial on the way `name`: set its split, run to its pause, judge it."""
    first, second = slots(0)
    return [
        "* set the split of this trial in its two slots, and pause after its Q is read",
        "let x = (step eq 0) * lo + (step eq 1) * hi + (step gt 1) * (lo + hi) / 2",
        f"let i = 8 * trial + {first}",
        "let pv[i] = x / 2000",
        f"let i = 8 * trial + {second}",
        "let pv[i] = x / 2000",
        "let nv = pv * sign",
        "alter @vinp[pwl] = pv",
        "alter @vinn[pwl] = nv",
        f"let t_dec = {CLOCK_START_NS}e-9 + trial * {TRIAL_NS}e-9",
        f"let t_settled = t_dec + {CYCLE_NS}e-9",
        f"let t_before = t_dec + {BEFORE_NS}e-9",
        f"let t_after = t_dec + {AFTER_NS}e-9",
        f"let t_pause = t_dec + {PAUSE_NS}e-9",
        "delete all",
        "stop when time > $&t_pause",
        "if trial eq 0",
        f"  tran {ns(STEP_NS)} {ns(CLOCK_START_NS + 2 * TRIALS * TRIAL_NS)} 0 {ns(STEP_NS)}",
        "  set run_plot = $curplot",
        "else",
        "  setplot $run_plot",
        "  resume",
        "end",
        "",
        "* the trial sense's edge and the split there, the split as its clock starts to rise, and Q",
        "* before and after it",
        f"let t_sense = {MISSING:g}",
        "meas tran t_sense when v(sae)=$&half rise=1 td=$&t_settled",
        f"let split_sense = {MISSING:g}",
        "let split = (v(bl) - v(blb)) * 1000",
        "meas tran split_sense find split at=$&t_sense",
        f"let split_settled = {MISSING:g}",
        "meas tran split_settled find split at=$&t_settled",
        f"let q_before = {MISSING:g}",
        "meas tran q_before find v(q) at=$&t_before",
        f"let q_after = {MISSING:g}",
        "meas tran q_after find v(q) at=$&t_after",
        "setplot const",
        "let t_sense = {$run_plot}.t_sense",
        "let split_sense = {$run_plot}.split_sense",
        "let split_settled = {$run_plot}.split_settled",
        "let q_before = {$run_plot}.q_before",
        "let q_after = {$run_plot}.q_after",
        "",
        "* judge the trial",
        f"let sensed = (t_sense gt t_settled) * (t_sense lt t_after) * (split_sense gt {MISSING / 2:g}) * (split_settled gt {MISSING / 2:g})"
        f" * (q_before gt {MISSING / 2:g}) * (q_after gt {MISSING / 2:g})",
        "let ready = abs(q_before - q_start) le rail",
        "let held = abs(q_after - q_start) le rail",
        "let turned = abs(q_after - q_turned) le rail",
        f"let settled = abs(split_settled - x) le {SETTLE_MV}",
        "if sensed eq 0",
        f'  echo "sa: the trial at $&x mV on the way {name} has no sense edge in its cycle or no Q level"',
        "  let failed = 1",
        "else",
        "  if ready eq 0",
        f'    echo "sa: before the trial at $&x mV on the way {name} Q is $&q_before V, not the level $&q_start V of a decisive sense"',
        "    let failed = 1",
        "  else",
        "    if settled eq 0",
        f'      echo "sa: the split is $&split_settled mV as the trial sense at $&x mV starts (unsettled or swapped bitlines)"',
        "      let failed = 1",
        "    else",
        "      if (held + turned) eq 0",
        f'        echo "sa: after the trial at $&x mV on the way {name} Q is $&q_after V, neither held nor turned over"',
        "        let failed = 1",
        "      end",
        "    end",
        "  end",
        "end",
        "if failed eq 0",
        f'  echo "sa: trial on the way {name} at $&x mV, sensed at $&split_sense mV: Q $&q_before to $&q_after V"',
        "  if step eq 0",
        "    if turned eq 1",
        f'      echo "sa: the low end of the bracket, $&x mV, turns Q over on the way {name}"',
        "      let failed = 1",
        "    end",
        "  end",
        "  if step eq 1",
        "    if held eq 1",
        f'      echo "sa: the high end of the bracket, $&x mV, leaves Q on the way {name}"',
        "      let failed = 1",
        "    end",
        "  end",
        "  if step gt 0",
        "    if turned eq 1",
        "      let hi = x",
        "      let found = split_sense",
        "    else",
        "      let lo = x",
        "    end",
        "  end",
        "end",
    ]


def direction(name, sign):
    """Control lines that find one threshold: the split at the sense of the trial nearest the bracket's
    low end that turned Q over."""
    q_start, q_turned = ("0", "vtop") if sign > 0 else ("vtop", "0")
    lines = ["",
             f"* the way {name}: Q {'low' if sign > 0 else 'high'} from a decisive sense at {-sign * BRACKET_MV:+g} mV before each trial;",
             f"* the bracket's low end {-sign * BRACKET_MV:+g} mV must leave Q, its high end {sign * BRACKET_MV:+g} mV must turn it over",
             f"let lo = {-sign * BRACKET_MV:g}",
             f"let hi = {sign * BRACKET_MV:g}",
             f"let q_start = {q_start}",
             f"let q_turned = {q_turned}",
             f"let found = {MISSING:g}",
             "let step = 0",
             f"repeat {TRIALS}",
             "  if failed eq 0"]
    lines += ["    " + line if line else "" for line in trial_lines(name)]
    lines += ["  end", "  let step = step + 1", "  let trial = trial + 1", "end", f"let threshold_{name}_mv = found"]
    return lines


def deck(sense_path=None, title="Gombit sense threshold on the drawn column"):
    """The bench's text; sense_path replaces the drawn column and its SAE drivers and loads."""
    stop = CLOCK_START_NS + 2 * TRIALS * TRIAL_NS
    lines = [title, "",
             "* supply",
             "vsupply supply 0 {vdd}",
             "rsupply supply vdd 1",
             "",
             "* the column's own bitlines around VDD - 150 mV, each line fed through 1 kohm into the column's BL",
             f"* or BLB port; the split of each trial's decisive sense ({-BRACKET_MV:g} mV on the way up, {BRACKET_MV:+g} mV on",
             f"* the way down), and {MOVE_EDGE_NS * 1000:g} ps edges into and out of the trial's slot, whose split the",
             "* control section sets",
             "vcm cm 0 {vdd-0.15}",
             *pwl("vinp", "inp_src", 1),
             "rinp inp_src bl 1k",
             *pwl("vinn", "inn_src", -1),
             "rinn inn_src blb 1k",
             "",
             f"* the sense clock: a decisive and a trial pulse each trial, {CYCLE_NS:g} ns apart, each the CLK-high half of",
             f"* the macro's 1.25 ns phase with {EDGE_NS * 1000:g} ps edges; the next trial's decisive pulse {TRIAL_NS - CYCLE_NS:g} ns after",
             "* the trial pulse, so that Q has settled",
             *clock(),
             "rclk clk_src clk 100",
             ""]
    lines += column() if sense_path is None else list(sense_path)
    lines += ["",
              "* A metastable decision near the threshold stalls the default tolerance on some samples",
              ".option reltol=1e-4",
              "",
              ".csparam vtop={vdd}",
              ".save v(bl) v(blb) v(sae) v(q)",
              "",
              ".control",
              f"* bisection on the split in mV over +-{BRACKET_MV:g} mV, {STEPS} halvings after the bracket's two ends",
              f"* ({RESOLUTION_MV:.2f} mV), {2 * TRIALS} trials of {TRIAL_NS:g} ns in one {stop:g} ns transient from one operating",
              "* point; the transient pauses after each trial while the next trial's split is set. A figure is",
              "* printed only if every trial sensed in its cycle, the latch started from the decisive sense's",
              "* level, the bitlines settled at the trial's split and Q ended at a rail",
              "let half = vtop / 2",
              f"let rail = {RAIL_SHARE} * vtop",
              "let failed = 0",
              "let trial = 0",
              "let pv = @vinp[pwl]",
              "* a PWL vector holds time, value, time, value: the negative source keeps the times",
              "let sign = 1 - 2 * (vector(length(pv)) % 2)"]
    lines += direction("up", 1)
    lines += direction("down", -1)
    lines += ["",
              "* end the transient",
              "if failed eq 0",
              "  delete all",
              "  setplot $run_plot",
              "  resume",
              "  setplot const",
              "end",
              "",
              "* the worse threshold, and the trip point, the middle of the two",
              "if failed eq 0",
              "  let offset_mv = max(abs(threshold_up_mv), abs(threshold_down_mv))",
              "  let trip_mv = (threshold_up_mv + threshold_down_mv) / 2",
              "  let systematic_mv = abs(trip_mv)",
              '  echo "threshold_up_mv = $&threshold_up_mv"',
              '  echo "threshold_down_mv = $&threshold_down_mv"',
              '  echo "offset_mv = $&offset_mv"',
              '  echo "trip_mv = $&trip_mv"',
              '  echo "systematic_mv = $&systematic_mv"',
              "else",
              '  echo "sa: no figure"',
              "end",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def main(arguments=None):
    parser = argparse.ArgumentParser(prog="python3 -m gombit.sa", description=__doc__.splitlines()[0])
    parser.add_argument("deck", nargs="?", default=str(DECK))
    parser.add_argument("--check", action="store_true", help="fail if the committed deck differs from the writer's")
    options = parser.parse_args(arguments)
    path, text = Path(options.deck), deck()
    if options.check:
        if not path.is_file() or path.read_text() != text:
            print(f"sa: {path} differs from what gombit/sa.py writes; run make decks", file=sys.stderr)
            return 1
        print("sa: the committed deck matches the writer")
        return 0
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ---------------------------------------------------------------
# mutex.py : ump_mutex_1 request races and metastability
# ---------------------------------------------------------------

import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches import command, spice
from benches.spice import SpiceError

CELL      = "ump_mutex_1"
PORTS     = ("R1", "R2", "VGND", "VNB", "VPB", "VPWR", "G1", "G2")
FOLDER    = ROOT / "build" / "mutex"
KIT_CELLS = "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
GRANTS    = {"R1": "G1", "R2": "G2"}
COLUMNS   = ("time", "v(g1)", "v(g2)", "v(r1)", "v(r2)")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------
# timing
# ---------------------------------------------------------------

# requests as from a kit gate, the middle slew of the Liberty tables
SLEW  = 0.1223e-9
LOWER = 0.2
UPPER = 0.8

# A decision at 10 ps separation passes four stages (latch, filter and
# two inverters) in about 0.32 ns at tt 1.8 V and 0.54 ns at ss 1.6 V
# on the extracted cell, so each budget is about twice that stage.
# supply   stage budget (s)
STAGE = {
    1.80:  0.15e-9,
    1.60:  0.25e-9,
}

# Requests start two budgets into the run, and each run goes on for 40
# budgets after the later request. That is over eighty resolution time
# constants at either corner, so a run still balanced at its end
# started from an imbalance far below the simulator's rounding.
LEAD_STAGES = 2
RUN_STAGES  = 40

# separation (s)   run name
SEPARATIONS = {
    10e-12:    "10ps",
    1e-12:     "1ps",
    0.1e-12:   "0p1ps",
    0.01e-12:  "0p01ps",
}

# At 10 ps the decision time still leans on the request edges (on the
# extracted cell that decade is 8% shallower than the next at ss), so
# the fit takes 1 ps and below, where the decades agree within 1%.
FIT_LARGEST = 1e-12

# With reltol 1e-4 and 50 steps a stage budget, the 0.1 to 0.01 ps
# decade is within 1% of the 1 to 0.1 ps decade at both corners, and
# tau within 0.05% of a run at reltol 1e-6 and a quarter of the step.
OPTIONS     = "reltol=1e-4"
STEP_SHARE  = 1 / 50

# a grant ends high at 90% of the supply
HIGH = 0.90

# The requests' 50% points in the waveforms must fall within 0.1 fs of
# the plan, a hundredth of the smallest separation.
REQUEST_SLACK = 1e-16


def timing(vdd):
    found = [stage for supply, stage in STAGE.items() if abs(supply - vdd) < 1e-6]
    if not found:
        raise BenchError(f"no stage budget for a {vdd:g} V supply (have {', '.join(f'{v:g}' for v in STAGE)})")
    stage = found[0]
    return {"stage": stage, "ramp": SLEW / (UPPER - LOWER), "start": LEAD_STAGES * stage,
            "window": RUN_STAGES * stage, "step": STEP_SHARE * stage}


# ---------------------------------------------------------------
# plan
# ---------------------------------------------------------------

def cases():
    found = []
    for first, other in (("R1", "R2"), ("R2", "R1")):
        for separation, label in SEPARATIONS.items():
            found.append({"name": f"{first.lower()}_{label}", "first": first, "separation": separation,
                          "delays": {first: 0.0, other: separation}})
    found.append({"name": "tie", "first": None, "separation": 0.0, "delays": {"R1": 0.0, "R2": 0.0}})
    return found


def plan_of(vdd):
    times = timing(vdd)
    runs = []
    for case in cases():
        middles = {pin: times["start"] + delay + times["ramp"] / 2 for pin, delay in case["delays"].items()}
        later = max(middles.values())
        runs.append({**case, "middles": middles, "later": later, "stop": later + times["window"]})
    return {"runs": runs, **times}


# ---------------------------------------------------------------
# deck
# ---------------------------------------------------------------

def deck(plan, vdd, header, netlist, kit_cells, corner):
    start, ramp, step = plan["start"], plan["ramp"], plan["step"]
    lines = [
        f"* {CELL}, request races and metastability, {corner}",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{kit_cells}"',
        "",
        f".options {OPTIONS}",
        ".param delay_r1 = 0",
        ".param delay_r2 = 0",
        "",
        "* supplies and requests",
        f"Vpwr VPWR 0 {vdd:g}",
        f"Vpb  VPB  0 {vdd:g}",
        "Vgnd VGND 0 0",
        "Vnb  VNB  0 0",
    ]
    for pin in ("R1", "R2"):
        edge = f"{start:.12e}+delay_{pin.lower()}"
        lines.append(f"V{pin.lower()}  {pin}   0 PWL(0 0 {{{edge}}} 0 {{{edge}+{ramp:.12e}}} {vdd:g})")
    lines += [
        "",
        "* cell, decision gate and response flops, their clock held low",
        f"Xdut {' '.join(PORTS)} {CELL}",
        "Xdecide G1 G2 VGND VNB VPB VPWR DECIDE sky130_fd_sc_hd__or2_1",
        "Xflop1 CLK G1 VGND VNB VPB VPWR Q1 sky130_fd_sc_hd__dfxtp_1",
        "Xflop2 CLK G2 VGND VNB VPB VPWR Q2 sky130_fd_sc_hd__dfxtp_1",
        "Vclk CLK 0 0",
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
    ]
    for run in plan["runs"]:
        lines += [
            f"alterparam delay_r1 = {run['delays']['R1']:.12e}",
            f"alterparam delay_r2 = {run['delays']['R2']:.12e}",
            "reset",
            f"tran {step:.4e} {run['stop']:.12e} 0 {step:.4e}",
            f"wrdata {run['name']}.data {' '.join(COLUMNS[1:])}",
            "destroy all",
        ]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------
# waveforms
# ---------------------------------------------------------------

def read_wave(path):
    """Columns of one wrdata file, as {name: [values]}."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no waveform file {path}")
    rows = path.read_text().splitlines()
    if not rows:
        raise BenchError(f"{path.name} is empty")
    names = tuple(rows[0].split())
    if names != COLUMNS:
        raise BenchError(f"{path.name}: columns {' '.join(names)}, expected {' '.join(COLUMNS)}")

    columns = {name: [] for name in COLUMNS}
    times = columns["time"]
    for number, row in enumerate(rows[1:], start=2):
        words = row.split()
        if len(words) != len(COLUMNS):
            raise BenchError(f"{path.name}:{number}: {len(words)} values, expected {len(COLUMNS)}")
        for name, word in zip(COLUMNS, words):
            try:
                value = float(word)
            except ValueError:
                raise BenchError(f"{path.name}:{number}: {name} {word!r} is not a number") from None
            if not math.isfinite(value):
                raise BenchError(f"{path.name}:{number}: {name} {word} is not finite")
            columns[name].append(value)
        if len(times) > 1 and not times[-1] > times[-2]:
            raise BenchError(f"{path.name}:{number}: time {times[-1]:.8e} does not increase")
    if len(times) < 2:
        raise BenchError(f"{path.name}: {len(times)} rows of values")
    return columns


def rising(times, values, level):
    """First time that values stand above level, interpolated, or None."""
    for i, value in enumerate(values):
        if value > level:
            if i == 0:
                return times[0]
            before = values[i - 1]
            return times[i - 1] + (level - before) / (value - before) * (times[i] - times[i - 1])
    return None


def level_while_above(times, values, other, level):
    """Highest of values while other stands above level, or None if it
    never does. The window's edges are interpolated, since the highest
    level is often where the window opens."""
    found = None
    for i in range(len(times)):
        if other[i] > level:
            found = values[i] if found is None else max(found, values[i])
        if i and (other[i] > level) != (other[i - 1] > level):
            share = (level - other[i - 1]) / (other[i] - other[i - 1])
            edge = values[i - 1] + share * (values[i] - values[i - 1])
            found = edge if found is None else max(found, edge)
    return found


# ---------------------------------------------------------------
# judging
# ---------------------------------------------------------------

def check_requests(run, wave, vdd):
    for pin, middle in run["middles"].items():
        found = rising(wave["time"], wave[f"v({pin.lower()})"], vdd / 2)
        if found is None or abs(found - middle) > REQUEST_SLACK:
            at = "never" if found is None else f"at {found:.8e} s"
            raise BenchError(f"{run['name']}: {pin} crosses half the supply {at}, planned {middle:.8e} s")


def judge_run(run, wave, vdd):
    half = vdd / 2
    times = wave["time"]
    if times[-1] < run["stop"] * (1 - 1e-9):
        raise BenchError(f"{run['name']} ends at {times[-1]:.4e} s, before {run['stop']:.4e} s")
    check_requests(run, wave, vdd)
    grants = {"G1": wave["v(g1)"], "G2": wave["v(g2)"]}

    crossings = sorted((at, grant) for grant, values in grants.items()
                       if (at := rising(times, values, half)) is not None)
    winner = crossings[0][1] if crossings else None

    overlaps = [found for grant, other in (("G1", "G2"), ("G2", "G1"))
                if (found := level_while_above(times, grants[grant], grants[other], half)) is not None]

    return {
        "winner":   winner,
        "decision": crossings[0][0] - run["later"] if crossings else None,
        "overlap":  max(overlaps) if overlaps else None,
        "glitches": {grant: max(values) for grant, values in grants.items() if values[-1] < HIGH * vdd},
        "wrong":    run["first"] is not None and winner is not None and winner != GRANTS[run["first"]],
    }


def fit(points, largest=FIT_LARGEST):
    """Tau (s), minus the least-squares slope of decision time against
    ln(separation) over the points at or below largest, and how many
    points it took."""
    chosen = [(separation, decision) for separation, decision in points
              if 0 < separation <= largest * (1 + 1e-9)]
    distinct = {separation for separation, _ in chosen}
    if len(distinct) < 3:
        raise BenchError(f"{len(distinct)} resolved separations at or below {largest * 1e12:g} ps, "
                         f"the fit needs 3")
    xs = [math.log(separation) for separation, _ in chosen]
    ys = [decision for _, decision in chosen]
    x_mean, y_mean = sum(xs) / len(xs), sum(ys) / len(ys)
    slope = (sum((x - x_mean) * (y - y_mean) for x, y in zip(xs, ys))
             / sum((x - x_mean) ** 2 for x in xs))
    return -slope, len(chosen)


def judge(plan, waves, vdd):
    results = []
    for run in plan["runs"]:
        if run["name"] not in waves:
            raise BenchError(f"no waveform of run {run['name']}")
        results.append((run, judge_run(run, waves[run["name"]], vdd)))

    windows = [(found["overlap"], run["name"]) for run, found in results if found["overlap"] is not None]
    glitches = [(level, run["name"], grant) for run, found in results
                for grant, level in found["glitches"].items()]
    if not windows:
        raise BenchError("no grant rises above half the supply in any run, so overlap has no window")
    if not glitches:
        raise BenchError("every grant ends high in every run, so glitch has no grant to judge")

    points = [(run["separation"], found["decision"]) for run, found in results
              if run["separation"] > 0 and found["winner"] is not None]
    tau, fitted = fit(points)
    return {
        "results":    results,
        "overlap":    max(windows),
        "glitch":     max(glitches),
        "tau":        tau,
        "fitted":     fitted,
        "resolved":   [run["name"] for run, found in results if found["winner"] is not None],
        "unresolved": [run["name"] for run, found in results if found["winner"] is None],
        "wrong":      [run["name"] for run, found in results if found["wrong"]],
    }


# ---------------------------------------------------------------
# one corner
# ---------------------------------------------------------------

def kit_cells():
    path = spice.kit_root() / KIT_CELLS
    if not path.is_file():
        raise BenchError(f"no kit cells {path}")
    return path


def run(header, netlist, vdd, folder, corner="by_hand"):
    header, netlist = command.inputs(header, netlist, vdd, BenchError)
    plan = plan_of(vdd)
    text = deck(plan, vdd, header, netlist, kit_cells(), corner)
    spice.run("mutex.sp", folder, [], text=text)
    waves = {run["name"]: read_wave(Path(folder) / f"{run['name']}.data") for run in plan["runs"]}
    return {"plan": plan, "vdd": vdd, **judge(plan, waves, vdd)}


def decades(result):
    """Tau (s) from each decade of separation alone, by request order."""
    times = {run["name"]: found["decision"] for run, found in result["results"]}
    found = {}
    for first in GRANTS:
        names = [f"{first.lower()}_{label}" for label in SEPARATIONS.values()]
        found[first] = [None if times[a] is None or times[b] is None else (times[b] - times[a]) / math.log(10)
                        for a, b in zip(names, names[1:])]
    return found


def report(result, corner, seconds):
    plan, vdd = result["plan"], result["vdd"]
    percent = 100 / vdd
    lines = [
        f"mutex at {corner}, {vdd:g} V: {len(plan['runs'])} runs, {seconds:.1f} s",
        f"requests {SLEW * 1e9:.4f} ns 20-80%, each run {plan['window'] * 1e9:.2f} ns after the later request "
        f"({RUN_STAGES} budgets of {plan['stage'] * 1e9:.2f} ns), step {plan['step'] * 1e12:.1f} ps, {OPTIONS}",
    ]
    for run, found in result["results"]:
        if found["winner"] is None:
            what = f"unresolved within {plan['window'] * 1e9:.2f} ns"
        else:
            what = f"{found['winner']} in {found['decision'] * 1e12:.2f} ps" + (", wrong" if found["wrong"] else "")
        overlap = "no window" if found["overlap"] is None else f"{found['overlap'] * percent:.3f}%"
        glitch = ", ".join(f"{grant} {level * percent:.3f}%" for grant, level in found["glitches"].items())
        lines.append(f"  {run['name']:<10} {what:<26} overlap {overlap:<10} not high: {glitch or 'none'}")
    for first, slopes in decades(result).items():
        text = " ".join("-" if slope is None else f"{slope * 1e12:.2f}" for slope in slopes)
        lines.append(f"{first} first, tau by decade from 10 ps down: {text} ps")
    lines += [
        f"fit over {FIT_LARGEST * 1e12:g} ps and below, unresolved: {', '.join(result['unresolved']) or 'none'}",
        f"overlap_pct = {result['overlap'][0] * percent:.4f}",
        f"glitch_pct = {result['glitch'][0] * percent:.4f}",
        f"tau_ps = {result['tau'] * 1e12:.3f}",
        f"fitted = {result['fitted']}",
        f"resolved = {len(result['resolved'])}",
        f"unresolved = {len(result['unresolved'])}",
        f"wrong_winners = {len(result['wrong'])}",
    ]
    return "\n".join(lines)


def main(argv=None):
    return command.main("mutex", f"{CELL} through request races down to a tie.", CELL, run, report,
                        (BenchError, SpiceError), FOLDER, argv)


if __name__ == "__main__":
    sys.exit(main())

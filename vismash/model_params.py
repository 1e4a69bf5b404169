"""Model parameters measured by block benches"""

import dataclasses
import os
import sys
import time
from pathlib import Path

import numpy as np

from . import deck, model, phaseload, waveform

BENCHES = deck.ROOT / "benches"
HALF = 12.5e-9
FIRST_FALL = 14.5e-9
CODE_DELAY = 1.0e-9
INPUT_DELAY = 1.0e-9
EDGE = 50e-12
# Plan's switched capacitance on int2's virtual ground over Ci2: Cs2 and DAC2b
INT2_LOAD_RATIO = 3.0


class MeasureError(RuntimeError):
    pass


def log(message):
    print(message, file=sys.stderr, flush=True)


# Clock and pattern schedules

@dataclasses.dataclass
class Cycle:
    """One sample: flash bits (bit 0 first), quant2 bits, input as kx span + ex, and phase 2's length."""
    kind: str
    bits1: tuple
    bits2: tuple
    kx: float
    ex: float
    low: float = HALF


def int1_cycles():
    """Warm-up, four long cycles for settling and each path's transfer, then overload to either rail."""
    mid1, mid2 = (1, 1, 1, 1, 0, 0, 0, 0), (1, 1, 0, 0)

    # Eight cycles from the supply ramp, because the output common mode was still 0.35 V high in the sixth
    # at ss_hot, where the switched-capacitor CMFB converges slowest
    cycles = [Cycle("warmup", mid1, mid2, 0.0, 0.0) for _ in range(8)]

    # Each with a whole 25 ns phase 2. Input, DAC1 and DAC2a charge vary apart, and the first and third
    # are the largest normal steps of v1, up and down.
    thermometer = lambda k1: tuple(1 if bit < k1 + 4 else 0 for bit in range(8))
    cycles.append(Cycle("settle", mid1, (0, 0, 0, 0), 0.0, 0.05, low=2 * HALF))
    cycles.append(Cycle("settle", thermometer(3), mid2, 0.75, -0.05, low=2 * HALF))
    cycles.append(Cycle("settle", thermometer(-2), (1, 1, 1, 1), -0.5, -0.05, low=2 * HALF))
    cycles.append(Cycle("settle", thermometer(1), mid2, 0.25, 0.05, low=2 * HALF))

    # Steps of about 0.9 V, beyond either rail. v2 follows a cycle later and slews for two more.
    cycles.append(Cycle("overload_high", (0,) * 8, (0, 0, 0, 0), 1.0, 0.0))
    cycles += [Cycle("overload_low", (1,) * 8, (1, 1, 1, 1), -1.0, 0.0) for _ in range(3)]
    cycles.append(Cycle("end", mid1, mid2, 0.0, 0.0))
    return cycles


def clock_falls(cycles):
    """clk fall of each cycle and the rise that ends its phase 2."""
    falls, rises, t = [], [], FIRST_FALL
    for cycle in cycles:
        falls.append(t)
        rises.append(t + cycle.low)
        t += cycle.low + HALF
    return np.array(falls), np.array(rises)


def pwl(name, node, points):
    """A PWL voltage source from (time, level) steps with 50 ps edges."""
    values = []
    level = points[0][1]
    values.append(f"0 {level:.6g}")
    for at, new in points[1:]:
        if new != level:
            values.append(f"{at:.6g} {level:.6g} {at + EDGE:.6g} {new:.6g}")
            level = new
    body = " ".join(values)
    lines, line = [], f"{name} {node} 0 pwl("
    for token in body.split(" "):
        if len(line) + len(token) > 110:
            lines.append(line)
            line = "+"
        line += " " + token if not line.endswith("(") else token
    lines.append(line + ")")
    return lines


def schedule_lines(cycles):
    """Clock, code and input sources for a list of cycles."""
    falls, rises = clock_falls(cycles)

    # clk_in is the inverse of clk
    clock = [(0.0, 0.0)]
    for fall, rise in zip(falls, rises):
        clock += [(fall, 1.0), (rise, 0.0)]
    lines = ["* clock (inverted by the kit inverter)"]
    lines += pwl("vclkunit", "clk_unit", clock)
    lines.append("bclk clk_in 0 v = v(vdd)*v(clk_unit)")

    # Codes change after the clk fall, the input 1 ns into the phase 1 before it
    lines.append("* codes and input")
    for bus, width in ((1, 8), (2, 4)):
        for bit in range(width):
            points = [(0.0, float(getattr(cycles[0], f"bits{bus}")[bit]))]
            points += [(fall + CODE_DELAY, float(getattr(cycle, f"bits{bus}")[bit])) for fall, cycle in zip(falls, cycles)]
            lines += pwl(f"vu{bus}_{bit}", f"u{bus}_{bit}", points)
    starts = [0.0] + [rise + INPUT_DELAY for rise in rises[:-1]]
    lines += pwl("vkx", "kx", [(start, cycle.kx) for start, cycle in zip(starts, cycles)])
    lines += pwl("vex", "ex", [(start, cycle.ex) for start, cycle in zip(starts, cycles)])
    return lines


def compose(bench, header, netlist, workdir, schedule=(), stop=None, step="100p", measures=()):
    """Compose a bench deck in workdir and fill in its schedule and transient."""
    path = deck.compose(bench, header, netlist, Path(workdir) / Path(bench).name)
    text = path.read_text()
    if schedule:
        if "*@schedule" not in text:
            raise MeasureError(f"{bench} has no *@schedule line")
        text = text.replace("*@schedule", "\n".join(schedule))
    if stop is not None:
        if "*@tran" not in text:
            raise MeasureError(f"{bench} has no *@tran line")
        text = text.replace("*@tran", f"tran 20p {stop:.6g} 0 {step}")
    if measures:
        if "*@measures" not in text:
            raise MeasureError(f"{bench} has no *@measures line")
        text = text.replace("*@measures", "\n".join(measures))
    path.write_text(text)
    return path


# int1: units, settling and swings

def read_columns(path):
    """Waveform columns by node name, without ngspice's v(...)."""
    columns = waveform.read_wrdata(path, ["time"])
    return {name[2:-1] if name.startswith("v(") and name.endswith(")") else name: values
            for name, values in columns.items()}


def first_after(times, instant):
    index = np.searchsorted(times, instant)
    if index >= times.size:
        raise MeasureError(f"no edge after {instant * 1e9:.2f} ns")
    return times[index]


def int1_body(netlist):
    """Lines of the int1 subcircuit in a netlist, with continuations joined."""
    body, inside = [], False
    for line in deck.statements(Path(netlist).read_text().splitlines()):
        if line.lower().startswith(".subckt int1 "):
            inside = True
        elif inside and line.lower().startswith(".ends"):
            break
        elif inside:
            body.append(line)
    return body


def int1_capacitors(netlist):
    """ngspice paths of every MIM unit of int1 that the loop sees, by role and side.

    The drawn int1 is flat, so each unit is found by its nets (top_p to xu3_plate_p is DAC1 unit 3, p side);
    the schematic keeps each DAC unit in its own int1_dac instance.
    """
    found = {}
    for line in int1_body(netlist):
        tokens = line.split()
        if not tokens or tokens[0][:1].lower() != "x":
            continue
        name, cell = tokens[0].lower(), deck.instance_cell(line)
        nets = [token.lower() for token in tokens[1:3]]
        if cell == "cap_cmim":
            role = capacitor_role(*nets)
            if role:
                found.setdefault(role, []).append(f"c.xdut.{name}.c1")
        elif cell == "int1_dac" and name[1:2] in ("u", "h"):
            bank = "dac1" if name[1] == "u" else "dac2a"
            found.setdefault(f"{bank}_{name[2:]}_p", []).append(f"c.xdut.{name}.xcp.c1")
            found.setdefault(f"{bank}_{name[2:]}_n", []).append(f"c.xdut.{name}.xcn.c1")
    expected = ["cs_p", "cs_n", "ci_p", "ci_n"] + [f"dac1_{k}_{side}" for k in range(8) for side in "pn"]
    expected += [f"dac2a_{k}_{side}" for k in range(4) for side in "pn"]
    missing = [role for role in expected if role not in found]
    if missing:
        raise MeasureError(f"{netlist}: int1 has no capacitor for {', '.join(missing)}")
    for role in ("cs_p", "cs_n", "ci_p", "ci_n"):
        if len(found[role]) != 8:
            raise MeasureError(f"{netlist}: int1 has {len(found[role])} units of {role}, 8 expected")
    return found


def int1_couplings(netlist):
    """Plain capacitors of int1 (an extraction's wiring) from each top plate and virtual ground to every net."""
    couplings = {node: {} for node in ("top_p", "top_n", "vg_p", "vg_n")}
    for line in int1_body(netlist):
        tokens = line.split()
        if len(tokens) < 4 or tokens[0][:1].lower() != "c":
            continue
        first, second = tokens[1].lower(), tokens[2].lower()
        try:
            value = phaseload.number(tokens[3].split("=")[-1])
        except ValueError:
            raise MeasureError(f"unreadable capacitance {tokens[3]!r}") from None
        for node, other in ((first, second), (second, first)):
            if node in couplings:
                couplings[node][other] = couplings[node].get(other, 0.0) + value
    return couplings


def capacitor_role(top, bottom):
    for side in "pn":
        if (top, bottom) == (f"top_{side}", f"bot_{side}"):
            return f"cs_{side}"
        if (top, bottom) == (f"vg_{side}", f"vf{side}"):
            return f"ci_{side}"
        if top == f"top_{side}" and bottom.endswith(f"_plate_{side}") and bottom[:2] in ("xu", "xh"):
            return f"{'dac1' if bottom[1] == 'u' else 'dac2a'}_{bottom[2:bottom.index('_')]}_{side}"
    return None


def capacitor_lines(capacitors):
    """Control lines that print each unit's capacitance as drawn for this sample."""
    lines = ["* capacitances of int1's units in this sample"]
    for role, paths in sorted(capacitors.items()):
        for index, path in enumerate(paths):
            figure = f"cap_{role}_{index}"
            lines.append(f"let {figure} = @{path}[capacitance]")
            lines.append(f'echo "{figure} = $&{figure}"')
    return lines


def capacitor_ratios(figures, capacitors, couplings=None):
    """Cs, DAC1 units and DAC2a over Ci1, each side, with the wiring capacitance that moves charge.

    A top plate is reset to vcmi in phase 1, so its wiring to a moving net adds to that net's capacitor
    and its wiring to the same net of the other side takes away. Wiring from the group of top plate and
    virtual ground to the outputs adds to Ci1. Everything else on the group counts as load.
    """
    couplings = couplings or {node: {} for node in ("top_p", "top_n", "vg_p", "vg_n")}
    missing = [f"cap_{role}_{index}" for role, paths in capacitors.items() for index in range(len(paths))
               if f"cap_{role}_{index}" not in figures]
    if missing:
        raise MeasureError(f"int1_units printed no {missing[0]}")
    total = lambda role: sum(figures[f"cap_{role}_{index}"] for index in range(len(capacitors[role])))
    ratios = {}
    for side, other in (("p", "n"), ("n", "p")):
        top, ground = couplings[f"top_{side}"], couplings[f"vg_{side}"]
        wiring = lambda net: top.get(net, 0.0)
        moving = lambda net: wiring(net.format(side=side)) - wiring(net.format(side=other))
        group = {net: top.get(net, 0.0) + ground.get(net, 0.0) for net in set(top) | set(ground)}
        feedback = (group.get(f"vf{side}", 0.0) + group.get(f"vo{side}", 0.0)
                    - group.get(f"vf{other}", 0.0) - group.get(f"vo{other}", 0.0))
        ci = total(f"ci_{side}") + feedback
        cs = total(f"cs_{side}") + moving("bot_{side}")
        dac1 = [total(f"dac1_{k}_{side}") + moving(f"xu{k}_plate_{{side}}") for k in range(8)]
        dac2a = [total(f"dac2a_{k}_{side}") + moving(f"xh{k}_plate_{{side}}") for k in range(4)]
        outputs = {f"vf{side}", f"vo{side}", f"vf{other}", f"vo{other}", f"top_{side}", f"vg_{side}"}
        load = cs + sum(dac1) + sum(dac2a) + sum(value for net, value in group.items() if net not in outputs)
        load += group.get(f"top_{other}", 0.0) + group.get(f"vg_{other}", 0.0)
        ratios[f"sampling_{side}"] = cs / ci
        ratios[f"dac1_{side}"] = [value / ci for value in dac1]
        ratios[f"dac2a_{side}"] = float(np.mean(dac2a)) / ci
        ratios[f"load_{side}"] = load / ci
        ratios[f"ci_{side}_ff"] = ci * 1e15
        ratios[f"wiring_{side}_ff"] = (cs - total(f"cs_{side}")) * 1e15
    return ratios


def analyse_int1(columns, cycles):
    """Settling error at the end of phi2d, the settled long steps and the output swing."""
    time_axis = columns["time"]
    vdd = float(np.median(columns["vdd"][-100:]))
    clk_falls = waveform.crossings(time_axis, columns["clk"], vdd / 2, rising=False)
    clk_rises = waveform.crossings(time_axis, columns["clk"], vdd / 2, rising=True)
    phi1d_falls = waveform.crossings(time_axis, columns["phi1d"], vdd / 2, rising=False)
    phi2d_rises = waveform.crossings(time_axis, columns["phi2d"], vdd / 2, rising=True)
    phi2d_falls = waveform.crossings(time_axis, columns["phi2d"], vdd / 2, rising=False)
    if clk_falls.size < len(cycles):
        raise MeasureError(f"{clk_falls.size} clk falls for {len(cycles)} cycles")
    v1 = columns["vop"] - columns["von"]
    v2 = columns["v2p"] - columns["v2n"]
    x = columns["vinp"] - columns["vinn"]
    span = columns["vrefp"] - columns["vrefn"]

    # Every cycle from its own clk fall to the rise that ends it
    rows = []
    for index, cycle in enumerate(cycles):
        fall = clk_falls[index]
        rise = first_after(clk_rises, fall)
        opened = first_after(phi2d_rises, fall)
        rows.append({
            "cycle": cycle, "opened": opened, "window": first_after(phi2d_falls, opened) - opened,
            "x": float(np.interp(first_after(phi1d_falls, fall - 1e-9), time_axis, x)),
            "span": float(np.interp(rise - 0.2e-9, time_axis, span)),
            "start": float(np.interp(fall - 0.2e-9, time_axis, v1)),
            "end": float(np.interp(rise - 0.2e-9, time_axis, v1)),
            "v2_end": float(np.interp(rise - 0.2e-9, time_axis, v2)),
        })
    window = min(row["window"] for row in rows if row["cycle"].kind in ("warmup", "overload_high", "overload_low"))

    # Settling: the share of each long step not yet there where phi2d ends in a 40 MHz cycle
    settles = [row for row in rows if row["cycle"].kind == "settle"]
    missing, steps = [], []
    for row in settles:
        close = float(np.interp(row["opened"] + window, time_axis, v1))
        missing.append(row["end"] - close)
        steps.append(row["end"] - row["start"])
    steps = np.array(steps)
    highs = [row["end"] for row in rows if row["cycle"].kind == "overload_high"]
    lows = [row["end"] for row in rows if row["cycle"].kind == "overload_low"]
    # v2 slews from one rail to the other over three cycles, so the last cycle counts for it too
    overload = [row["v2_end"] for row in rows if row["cycle"].kind.startswith("overload") or row["cycle"].kind == "end"]
    return {
        "settling_error": float(np.dot(missing, steps) / np.dot(steps, steps)), "window_ns": window * 1e9,
        "settles": settles,
        "v1_high_v": max(highs), "v1_low_v": min(lows), "v2_high_v": max(overload), "v2_low_v": min(overload),
        "span_v": float(np.mean([row["span"] for row in settles])),
    }


def path_transfers(settles, ratios, ota1_gain_db, load_ratio):
    """Transfer of the input, DAC1 and DAC2a paths against the drawn capacitors, from the settled long steps.

    Each step is regressed on the three charges that the capacitors and OTA1's gain predict; returns each
    path's relative error and the fit's rms remainder in volts. The input and DAC1 charges of these steps
    nearly cancel, so the first two errors are poorly separated. They are printed as a check and do not
    enter the model.
    """
    pole, gain = model.integrator_terms(ota1_gain_db, load_ratio)
    sampling = (ratios["sampling_p"] + ratios["sampling_n"]) / 2
    units = (np.array(ratios["dac1_p"]) + np.array(ratios["dac1_n"])) / 2
    dac2a = (ratios["dac2a_p"] + ratios["dac2a_n"]) / 2
    basis, steps = [], []
    for row in settles:
        cycle = row["cycle"]
        signs = 2 * np.array(cycle.bits1) - 1
        k2 = sum(cycle.bits2) - 2
        basis.append([gain * sampling * row["x"], -gain * row["span"] * float(units @ signs),
                      -gain * row["span"] * dac2a * 2 * k2])
        steps.append(row["end"] - row["start"] - (pole - 1) * row["start"])
    basis, steps = np.array(basis), np.array(steps)
    if np.linalg.matrix_rank(basis) < 3:
        raise MeasureError("the long steps do not separate the input, DAC1 and DAC2a paths")
    coefficients, *_ = np.linalg.lstsq(basis, steps, rcond=None)
    remainder = steps - basis @ coefficients
    return {"sampling": float(coefficients[0] - 1), "dac1": float(coefficients[1] - 1),
            "dac2a": float(coefficients[2] - 1), "fit_rms_v": float(np.sqrt(np.mean(remainder ** 2)))}


# Comparators: each input walks to its threshold and dithers across it

COMPARATORS = [f"f{k}" for k in range(8)] + [f"q{k}" for k in range(4)]
COMPARATOR_OUTPUTS = [f"t1_{k}" for k in range(8)] + [f"t2_{k}" for k in range(4)]
FINE_START = 367e-9
NOMINAL_THRESHOLDS = [-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35, -0.15, -0.05, 0.05, 0.15]


def analyse_comparators(columns):
    """Threshold and offset of each comparator from its decisions in the finest steps."""
    time_axis = columns["time"]
    vdd = float(np.median(columns["vdd"][-100:]))
    strobes = waveform.crossings(time_axis, columns["stb"], vdd / 2, rising=True)
    strobes = strobes[(strobes > FINE_START) & (strobes < time_axis[-1] - 9e-9)]
    if strobes.size < 4:
        raise MeasureError(f"{strobes.size} strobes in the fine steps, 4 needed")
    span = float(np.mean(waveform.sample(time_axis, columns["vrefp"] - columns["vrefn"], strobes)))
    result = {"span_v": span, "thresholds_v": [], "offsets_mv": []}
    for name, output in zip(COMPARATORS, COMPARATOR_OUTPUTS):
        x = waveform.sample(time_axis, columns[f"x_{name}"], strobes)
        tap = waveform.sample(time_axis, columns[f"thr_{name}"], strobes)
        decided = waveform.sample(time_axis, columns[output], strobes + 8e-9) > vdd / 2
        if decided.all() or not decided.any():
            raise MeasureError(f"comparator {name} decided the same way in every fine step: its input "
                               f"did not reach its threshold ({x[-1] * 1e3:.2f} mV, tap {tap[-1] * 1e3:.2f} mV)")
        threshold = (x[decided].mean() + x[~decided].mean()) / 2
        result["thresholds_v"].append(float(threshold))
        result["offsets_mv"].append(float((threshold - tap.mean()) * 1e3))
    return result


# Whole measurement of one corner and sample

def clip_level(high, low, name):
    """The smaller of the two rails' differential swings, which the model takes for both."""
    if not (high > 0 and low < 0):
        raise MeasureError(f"{name} reached {high:.3f} V and {low:.3f} V in overload, not either rail")
    return min(high, -low)


def run_block(bench, header, netlist, workdir, schedule=(), stop=None, label=None, measures=()):
    path = compose(bench, header, netlist, workdir, schedule, stop, measures=measures)
    started = time.monotonic()
    figures = deck.run(path, workdir, label=label)
    log(f"{label or path.stem}: {time.monotonic() - started:.0f} s")
    return figures


def require(figures, names, bench):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{bench} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def measure(header, netlist, workdir):
    """Parameters of the corner and mismatch sample that the header sets, from this function's own runs."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    notes = {}

    # Amplifier gains from the loop benches as they are
    loop1 = run_block(BENCHES / "int1_loop.sp", header, netlist, workdir, label="int1_loop")
    loop2 = run_block(BENCHES / "int2_loop.sp", header, netlist, workdir, label="int2_loop")
    (ota1_gain,) = require(loop1, ["dc_gain_db"], "int1_loop")
    (ota2_gain,) = require(loop2, ["dc_gain_db"], "int2_loop")

    # In-band noise, an estimate from .noise
    noise = run_block(BENCHES / "int1_noise.sp", header, netlist, workdir, label="int1_noise")
    (noise_uv,) = require(noise, ["noise_uv"], "int1_noise")

    # int1: units as drawn, settling and swing, with int2 as its load for int2's swing
    capacitors = int1_capacitors(netlist)
    cycles = int1_cycles()
    _, rises = clock_falls(cycles)
    figures = run_block(BENCHES / "model" / "int1_units.sp", header, netlist, workdir, schedule_lines(cycles),
                        stop=rises[-1] + 2e-9, label="int1_units", measures=capacitor_lines(capacitors))
    ratios = capacitor_ratios(figures, capacitors, int1_couplings(netlist))
    units = analyse_int1(read_columns(workdir / "int1_units.dat"), cycles)
    load_ratio = (ratios["load_p"] + ratios["load_n"]) / 2
    paths = path_transfers(units["settles"], ratios, ota1_gain, load_ratio)

    # comparators on their taps
    run_block(BENCHES / "model" / "comparators.sp", header, netlist, workdir, label="comparators")
    thresholds = analyse_comparators(read_columns(workdir / "comparators.dat"))

    # Take the span where the DAC units settle, in the int1 run
    notes.update({
        "span_comparators_v": thresholds["span_v"],
        "comparator_offsets_mv": thresholds["offsets_mv"],
        "path_transfer_error_pct": {name: paths[name] * 100 for name in ("sampling", "dac1", "dac2a")},
        "path_fit_rms_uv": paths["fit_rms_v"] * 1e6,
        "capacitors": "MIM units as the simulator drew them for this sample, with the extraction's wiring",
        "ci1_ff": [ratios["ci_p_ff"], ratios["ci_n_ff"]],
        "phi2d_window_ns": units["window_ns"],
        "v1_swing_v": [units["v1_low_v"], units["v1_high_v"]],
        "v2_swing_v": [units["v2_low_v"], units["v2_high_v"]],
        "sampling_ratio_sides": [ratios["sampling_p"], ratios["sampling_n"]],
        "dac2a_ratio_sides": [ratios["dac2a_p"], ratios["dac2a_n"]],
        "noise": "in-band input-referred noise from int1_noise, an estimate from .noise of each phase",
        "cs_wiring_ff": [ratios["wiring_p_ff"], ratios["wiring_n_ff"]],
        "int2_load_ratio": "plan's capacitor sum (Cs2 and DAC2b over Ci2)",
    })
    params = model.Parameters(
        corner=os.environ.get("SIGNOFF_CORNER", "unnamed"),
        span_v=units["span_v"],
        ota1_gain_db=ota1_gain,
        ota2_gain_db=ota2_gain,
        settling_error=units["settling_error"],
        sampling_ratio=(ratios["sampling_p"] + ratios["sampling_n"]) / 2,
        dac1_ratio_p=ratios["dac1_p"],
        dac1_ratio_n=ratios["dac1_n"],
        dac2a_ratio=(ratios["dac2a_p"] + ratios["dac2a_n"]) / 2,
        flash_thresholds_v=thresholds["thresholds_v"][:8],
        quant2_thresholds_v=thresholds["thresholds_v"][8:],
        v1_clip_v=clip_level(units["v1_high_v"], units["v1_low_v"], "v1"),
        v2_clip_v=clip_level(units["v2_high_v"], units["v2_low_v"], "v2"),
        noise_in_band_v=noise_uv * 1e-6,
        int1_load_ratio=load_ratio,
        int2_load_ratio=INT2_LOAD_RATIO,
        notes=notes,
    )
    return params.check()

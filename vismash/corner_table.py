"""Table of bench figures by corner, from the run folders of signoff sim or signoff run"""

import argparse
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$")


def read_figures(log):
    """Return the last value printed under each name in an ngspice log."""
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_rows(config, seen=None):
    """Collect the [[spec]] rows of a configuration and the files that it includes."""
    seen = seen or set()
    config = Path(config)
    if config in seen:
        return []
    seen.add(config)
    data = tomllib.loads(config.read_text())
    rows = []
    include = data.get("include", [])
    for path in [include] if isinstance(include, str) else include:
        rows += read_rows(path, seen)
    for row in data.get("spec", []):
        if "figure" in row and "at" not in row and "corners" not in row:
            rows.append(row)
    return rows


def judge(value, row):
    if "min" in row and value < row["min"]:
        return False
    if "max" in row and value > row["max"]:
        return False
    return True


def read_run(folder):
    """Return "no run", "stopped" or the figures of one run folder, its post-processing's included."""
    log = folder / "run.log"
    if not log.exists():
        return "no run"
    if "simulation(s) aborted" in log.read_text(errors="replace"):
        return "stopped"
    figures = read_figures(log)
    if (folder / "post.log").exists():
        figures.update(read_figures(folder / "post.log"))
    return figures


def table(run_dir, benches, corners, rows):
    lines = ["| bench | figure | limit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    misses = []
    for bench, names in benches:
        runs = {corner: read_run(run_dir / "spec" / bench / corner) for corner in corners}
        for name in names:
            row = next((r for r in rows if r["figure"] == f"{bench}.{name}"), None)
            limit = ""
            if row:
                parts = []
                if "min" in row:
                    parts.append(f">= {row['min']}")
                if "max" in row:
                    parts.append(f"<= {row['max']}")
                limit = ", ".join(parts)
            cells = []
            for corner in corners:
                figures = runs[corner]
                if figures == "no run":
                    cells.append("no run")
                    misses.append(f"{bench} {corner}: no run.log")
                    continue
                if figures == "stopped":
                    cells.append("stopped")
                    misses.append(f"{bench} {corner}: the simulation stopped")
                    continue
                if name not in figures:
                    cells.append("not printed")
                    misses.append(f"{bench} {corner}: {name} not printed")
                    continue
                value = figures[name]
                text = f"{value:.4g}"
                if row and not judge(value, row):
                    text += " (miss)"
                    misses.append(f"{bench} {corner}: {name} = {text}")
                cells.append(text)
            lines.append(f"| {bench} | {name} | {limit} | " + " | ".join(cells) + " |")
    return lines, misses

CROSSED = [
    ("bias_start", ["t_start_us", "ib_ota1_ua", "ib_comp_ua", "vcmi_mv"]),
    ("refs_load", ["span_mv", "tap_error_mv"]),
    ("bootsw_tb", ["ron_max_ohm", "track_err_mv", "hold_step_mv"]),
    ("clkgen_tb", ["p1d_to_p2_ns", "p2d_to_p1d_ns", "stb_to_p2d_ns", "p2_to_p2d_ns"]),
    ("int1_loop", ["dc_gain_db", "pm_deg", "cm_pm_deg", "out_cm_error_mv"]),
    ("int2_loop", ["dc_gain_db", "pm_deg", "cm_pm_deg"]),
    ("int1_step", ["settle_ns", "window_margin_ns"]),
    ("comp_offset", ["offset_mv"]),
    ("flash_tb", ["decision_margin_ns", "residue_peak_pct"]),
]

LOCKED = [
    ("adc", ["sndr_db", "ideal_sndr_db", "u_peak_pct", "power_mw", "vref2_mv", "span_phi2_start_mv",
             "span_phi2_end_mv", "input_dbfs", "transfer_error_pct", "dac_level_error_pct",
             "dac2a_level_error_pct", "cancellation_rms_mv",
             "code_delay_min_ns", "code_delay_max_ns"]),
    ("adc_bypass", ["sndr_db", "input_dbfs"]),
] + [entry for entry in CROSSED if entry[0] in ("bias_start", "int1_loop", "int2_loop", "int1_step", "flash_tb")]

PRESETS = {"crossed": (CROSSED, "ff_hot_low,ss_cold_high,tt_wcs,tt_bcs,tt_hot_low"),
           "locked": (LOCKED, "tt,ss_cold,ss_hot,ff_cold")}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run_dir", type=Path, help="folder that holds spec/BENCH/CORNER/run.log")
    parser.add_argument("--preset", choices=sorted(PRESETS), default="crossed")
    parser.add_argument("--config", default="benches/crossed.toml", help="configuration whose rows judge")
    parser.add_argument("--corners", help="comma-separated corners (default: the preset's)")
    args = parser.parse_args(argv)
    benches, corners = PRESETS[args.preset]
    corners = args.corners or corners

    if not (args.run_dir / "spec").is_dir():
        sys.exit(f"error: {args.run_dir} holds no runs (spec/ is missing)")
    rows = read_rows(args.config)
    lines, misses = table(args.run_dir, benches, corners.split(","), rows)
    print("\n".join(lines))
    print()
    for miss in misses:
        print(f"miss: {miss}")
    print(f"corner_table: {len(misses)} misses")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
# Crossing runs

import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

CONFIG = "benches/crossings/crossings.toml"
NOTES = "doc/design_notes.md"
OUT = "build/crossings"
BENCHES = ["vcdu_gain", "ramp_current", "wilson_loop", "ring_stage", "ring_freeze", "tdc_zero"]
BEGIN = "<!-- crossings begin -->"
END = "<!-- crossings end -->"


class CrossingError(Exception):
    pass


def crossing_corners(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    names = [corner["name"] for corner in config.get("corner", [])]
    if not names:
        raise CrossingError(f"{path} lists no corner")
    return names


def parse_figures(text, bench, corner):
    """Return the figures of the line 'BENCH CORNER: name=value, ...' that signoff sim prints first."""
    prefix = f"{bench} {corner}: "
    for line in text.splitlines():
        if not line.startswith(prefix):
            continue
        figures = {}
        for item in line[len(prefix):].split(","):
            name, equals, value = item.strip().partition("=")
            if not equals or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
                raise CrossingError(f"{bench} at {corner}: cannot read '{item.strip()}'")
            try:
                figures[name] = float(value)
            except ValueError:
                raise CrossingError(f"{bench} at {corner}: '{value}' is not a number")
        if not figures:
            raise CrossingError(f"{bench} at {corner}: no figure on its line")
        return figures
    raise CrossingError(f"{bench} at {corner}: no figure line")


def parse_rows(path):
    """Return (row, limit, value, status) for each row of a spec/table.md."""
    if not os.path.isfile(path):
        raise CrossingError(f"missing {path}")
    with open(path) as handle:
        lines = [line.strip() for line in handle if line.strip()]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    if len(lines) < 2 or [cell.strip() for cell in lines[0].strip("|").split("|")] != header:
        raise CrossingError(f"{path}: unexpected header")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        if len(cells) != len(header):
            raise CrossingError(f"{path}: cannot read '{line}'")
        row = dict(zip(header, cells))
        value = f"{row['Worst']} {row['Unit']}".strip()
        rows.append((row["Row"], row["Limit"], value, row["Status"]))
    return rows


def run_one(bench, corner):
    folder = os.path.join(OUT, corner, bench)
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", folder]
    print(f"crossings: {bench} at {corner}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    with open(f"{folder}.log", "w") as handle:
        handle.write(result.stdout + result.stderr)
    # Keep the figures of a run whose rows missed, because signoff sim exits 1 then too
    try:
        figures = parse_figures(result.stdout, bench, corner)
        rows = parse_rows(os.path.join(folder, "spec", "table.md"))
    except CrossingError as error:
        print(f"crossings: {error} (signoff sim exited {result.returncode})", flush=True)
        return bench, corner, None, [], str(error)
    if result.returncode != 0:
        print(f"crossings: {bench} at {corner} missed a row", flush=True)
    return bench, corner, figures, rows, None


def render(corners, results):
    lines = [BEGIN, "",
             "Written by `make crossings` (`benches/crossings/run_crossings.py`) from runs of "
             "`benches/crossings/crossings.toml`, one bench at one corner each. `vcdu_pair` is "
             "simulated from its extracted layout, and `gro_tdc` and the Wilson loop from the "
             "schematic. The status column is the wording of `signoff sim`, which says "
             "\"on the schematic\" for every run here, and which judges every row at every corner "
             "of the run, also rows whose corner list in `signoff/ramtick.toml` leaves it out.", ""]

    # Figures, one column per corner
    lines.append("| Bench | Figure | " + " | ".join(corners) + " |")
    lines.append("|---|---|" + "---|" * len(corners))
    for bench in BENCHES:
        names = []
        for corner in corners:
            figures = results[bench, corner][0]
            for name in figures or {}:
                if name not in names:
                    names.append(name)
        if not names:
            lines.append(f"| `{bench}` | run failed | " + " | ".join("failed" for _ in corners) + " |")
            continue
        for name in names:
            cells = []
            for corner in corners:
                figures = results[bench, corner][0]
                if figures is None:
                    cells.append("failed")
                elif name in figures:
                    cells.append(f"{figures[name]:.4g}")
                else:
                    cells.append("")
            lines.append(f"| `{bench}` | {name} | " + " | ".join(cells) + " |")

    # Rows that hold at these corners
    lines += ["", "| Row | Limit | Corner | Value | Status |", "|---|---|---|---|---|"]
    for bench in BENCHES:
        for corner in corners:
            _, rows, error = results[bench, corner]
            if error:
                lines.append(f"| `{bench}` | | {corner} | | {error} |")
            for row, limit, value, status in rows:
                lines.append(f"| {row} | {limit} | {corner} | {value} | {status} |")
    lines += ["", END]
    return "\n".join(lines)


def write_notes(path, section):
    with open(path) as handle:
        text = handle.read()
    if BEGIN in text and END in text:
        head, rest = text.split(BEGIN, 1)
        tail = rest.split(END, 1)[1]
        text = head + section + tail
    else:
        text = text.rstrip("\n") + "\n\n## Crossings\n\n" + section + "\n"
    with open(path, "w") as handle:
        handle.write(text)


def main():
    parser = argparse.ArgumentParser(description="run each block's shortest bench at the crossing corners")
    parser.add_argument("--jobs", type=int, default=2)
    arguments = parser.parse_args()
    try:
        corners = crossing_corners(CONFIG)
    except (OSError, CrossingError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    os.makedirs(OUT, exist_ok=True)
    for corner in corners:
        os.makedirs(os.path.join(OUT, corner), exist_ok=True)

    # Run every bench at every corner, one folder a worker
    jobs = [(bench, corner) for bench in BENCHES for corner in corners]
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        done = list(pool.map(lambda job: run_one(*job), jobs))
    results = {(bench, corner): (figures, rows, error) for bench, corner, figures, rows, error in done}

    # Write the table into the design notes
    write_notes(NOTES, render(corners, results))
    failed = [key for key, value in results.items() if value[2]]
    print(f"crossings: wrote the table into {NOTES}, {len(failed)} of {len(jobs)} runs gave no figures")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

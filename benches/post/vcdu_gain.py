#!/usr/bin/env python3
# VCDU gain and linearity

import csv
import os
import sys

NOMINAL_GAIN_PS_PER_MV = 5.0
FULL_SCALE_SPAN_MV = 400.0
SETTLING_CONVERSIONS = 4
SLOPE_POINTS = 3
COLUMNS = ["time", "v(clk)", "v(outp)", "v(outn)", "v(vinp)", "v(vinn)"]


class WaveformError(Exception):
    pass


def read_waveforms(path):
    if not os.path.isfile(path):
        raise WaveformError(f"missing waveform file {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines or lines[0] != COLUMNS:
        raise WaveformError(f"{path}: header is not {' '.join(COLUMNS)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(COLUMNS):
            raise WaveformError(f"{path}:{number}: expected {len(COLUMNS)} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number")
    if len(rows) < 2:
        raise WaveformError(f"{path}: no samples")
    waves = {name: [row[index] for row in rows] for index, name in enumerate(COLUMNS)}
    times = waves["time"]
    if any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time does not increase")
    return waves


def rising_crossings(times, values, level, start=None, stop=None):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < level <= after:
            fraction = (level - before) / (after - before)
            time = times[index - 1] + fraction * (times[index] - times[index - 1])
            if (start is None or time >= start) and (stop is None or time < stop):
                found.append(time)
    return found


def value_at(times, values, time):
    for index in range(1, len(times)):
        if times[index] >= time:
            span = times[index] - times[index - 1]
            fraction = (time - times[index - 1]) / span
            return values[index - 1] + fraction * (values[index] - values[index - 1])
    return values[-1]


def conversions(waves, settling=1):
    """Return one record per conversion after the settling ones."""
    times = waves["time"]
    level = 0.5 * max(waves["v(clk)"])
    edges = rising_crossings(times, waves["v(clk)"], level)
    if len(edges) < settling + 1:
        raise WaveformError(f"fewer than {settling + 1} clock edges")
    period = edges[1] - edges[0]
    records = []
    for edge in edges[settling:]:
        if edge + period > times[-1] + 1e-12:
            break
        stop = edge + period
        outp = rising_crossings(times, waves["v(outp)"], level, edge, stop)
        outn = rising_crossings(times, waves["v(outn)"], level, edge, stop)
        if not outp or not outn:
            raise WaveformError(f"a core did not fire in the conversion at {edge * 1e9:.3f} ns")
        vinp = value_at(times, waves["v(vinp)"], edge)
        vinn = value_at(times, waves["v(vinn)"], edge)
        records.append({
            "edge": edge,
            "vinp": vinp,
            "vinn": vinn,
            "input_mv": (vinp - vinn) * 1e3,
            "delay_p_ps": (outp[0] - edge) * 1e12,
            "delay_n_ps": (outn[0] - edge) * 1e12,
            "dt_ps": (outp[0] - outn[0]) * 1e12,
        })
    if not records:
        raise WaveformError("no whole conversion after the settling ones")
    return records


def fit_line(xs, ys):
    count = len(xs)
    if count < 2:
        raise WaveformError("a line needs at least two points")
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise WaveformError("all inputs are equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def linearity_pct(xs, ys, slope, intercept, span=FULL_SCALE_SPAN_MV):
    worst = max(abs(y - (slope * x + intercept)) for x, y in zip(xs, ys))
    return 100.0 * worst / abs(slope * span)


def core_points(records, core):
    """Each core's (input V, delay ps) pairs, ordered by input."""
    points = sorted((record[f"vin{core}"], record[f"delay_{core}_ps"]) for record in records)
    if len(points) < SLOPE_POINTS:
        raise WaveformError(f"core {core} has {len(points)} inputs, a slope needs {SLOPE_POINTS}")
    if any(later - earlier < 1e-6 for (earlier, _), (later, _) in zip(points, points[1:])):
        raise WaveformError(f"core {core} has two conversions at one input")
    return points


def slope_spread_pct(points):
    """Largest deviation of a local slope from the mean slope, in percent, and the mean in ps/mV.

    Both slopes are chords: the mean across the whole range, a local one across SLOPE_POINTS
    neighbouring inputs, wide enough that time-step noise does not dominate.
    """
    (first_v, first_t), (last_v, last_t) = points[0], points[-1]
    mean = (last_t - first_t) / (last_v - first_v)
    if mean == 0:
        raise WaveformError("a core's delay does not follow its input")
    worst = 0.0
    for start in range(len(points) - SLOPE_POINTS + 1):
        (low_v, low_t), (high_v, high_t) = points[start], points[start + SLOPE_POINTS - 1]
        local = (high_t - low_t) / (high_v - low_v)
        worst = max(worst, abs(100.0 * (local / mean - 1.0)))
    return worst, mean * 1e-3


def write_core_delays(records, path):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["core", "vin_v", "delay_ps"])
        for record in records:
            writer.writerow(["p", f"{record['vinp']:.5f}", f"{record['delay_p_ps']:.3f}"])
        for record in records:
            writer.writerow(["n", f"{record['vinn']:.5f}", f"{record['delay_n_ps']:.3f}"])


def run_directory():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise WaveformError("SIGNOFF_DIR is not set")
    return folder


def main():
    try:
        folder = run_directory()
        print("reading vcdu_gain.dat", file=sys.stderr)
        waves = read_waveforms(os.path.join(folder, "vcdu_gain.dat"))
        records = conversions(waves, SETTLING_CONVERSIONS)
        xs = [record["input_mv"] for record in records]
        ys = [record["dt_ps"] for record in records]
        slope, intercept = fit_line(xs, ys)
        linearity = linearity_pct(xs, ys, slope, intercept)
        write_core_delays(records, os.path.join(folder, "vcdu_core_delay.csv"))
        spreads = []
        for core in ("p", "n"):
            spread, mean = slope_spread_pct(core_points(records, core))
            print(f"core {core}: mean slope {mean:.4f} ps/mV, largest local deviation {spread:.2f} %",
                  file=sys.stderr)
            spreads.append(spread)
    except WaveformError as error:
        print(f"vcdu_gain: {error}", file=sys.stderr)
        return 1
    print(f"conversions fitted: {len(records)}", file=sys.stderr)
    print(f"gain_ps_per_mv = {slope:.4f}")
    print(f"linearity_pct = {linearity:.4f}")
    print(f"gain_deviation_pct = {100.0 * (slope / NOMINAL_GAIN_PS_PER_MV - 1.0):.3f}")
    print(f"core_slope_spread_pct = {max(spreads):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

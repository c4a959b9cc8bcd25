#!/usr/bin/env python3
# Core delay test cases

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent
SUPPLY = 1.2
PERIOD = 10e-9
FIRST_EDGE = 5e-9
CLOCK_EDGE = 50e-12
OUTPUT_EDGE = 20e-12
FALL_AFTER_EDGE = 6.8e-9
LATE_FALL = 300e-12
CHANGE = 4.5e-9
CHANGE_EDGE = 0.1e-9
TAIL = 11e-9
HELD = 0.25
SETTLING = 4
JUNCTION = 1
COLUMNS = ["time", "v(clk)", "v(outp)", "v(outn)", "v(vinp)", "v(vinn)"]


def delay_p(vin):
    return 2100.0 + 5.2 * (vin * 1e3 - 250.0)


def delay_n(vin):
    return 2400.0 + 4.4 * (vin * 1e3 - 250.0)


def schedule(step=0.02, points=13, held=HELD):
    inputs = [round(0.13 + step * index, 4) for index in range(points)]
    rows = [(inputs[0], held)] * SETTLING
    rows += [(vin, held) for vin in inputs]
    rows += [(held, inputs[0])] * JUNCTION
    rows += [(held, vin) for vin in inputs]
    return rows


def value_at(points, time):
    """Linear interpolation in a list of (time, value) breakpoints."""
    if time <= points[0][0]:
        return points[0][1]
    for (time_a, value_a), (time_b, value_b) in zip(points, points[1:]):
        if time <= time_b:
            return value_a + (value_b - value_a) * (time - time_a) / (time_b - time_a)
    return points[-1][1]


def edge(points, middle, width, low, high):
    points.append((middle - width / 2, low))
    points.append((middle + width / 2, high))


def waveform(rows, silent=None, late_fall=False, cross=(0.0, 0.0)):
    """wrdata text for the conversions in rows.

    silent is (core index, conversion) that never fires, and cross each core's delay in ps for
    every mV of the other core's input above the held input.
    """
    edges = [FIRST_EDGE + PERIOD * index for index in range(len(rows))]
    end = edges[-1] + TAIL

    # Clock and held inputs
    clock = [(0.0, 0.0)]
    for start in edges:
        edge(clock, start, CLOCK_EDGE, 0.0, SUPPLY)
        edge(clock, start + PERIOD / 2, CLOCK_EDGE, SUPPLY, 0.0)
    inputs = []
    for core in (0, 1):
        points = [(0.0, rows[0][core])]
        for index in range(1, len(rows)):
            if rows[index][core] != rows[index - 1][core]:
                change = edges[index] - CHANGE
                points.append((change, rows[index - 1][core]))
                points.append((change + CHANGE_EDGE, rows[index][core]))
        inputs.append(points)

    # Core outputs
    # With late_fall each output stays high into the next conversion and falls just after its
    # rising clock edge, so a falling crossing lies in every window before the rising one.
    outputs = []
    for core, delay in ((0, delay_p), (1, delay_n)):
        points = [(0.0, 0.0)]
        high = False
        for index, start in enumerate(edges):
            if high and late_fall:
                edge(points, start + LATE_FALL, OUTPUT_EDGE, SUPPLY, 0.0)
                high = False
            if silent == (core, index):
                continue
            other = (rows[index][1 - core] - HELD) * 1e3
            time = delay(rows[index][core]) + cross[core] * other
            edge(points, start + time * 1e-12, OUTPUT_EDGE, 0.0, SUPPLY)
            high = True
            if not late_fall:
                edge(points, start + FALL_AFTER_EDGE, OUTPUT_EDGE, SUPPLY, 0.0)
                high = False
        outputs.append(points)

    signals = [clock, outputs[0], outputs[1], inputs[0], inputs[1]]
    keys = {round(time * 1e15) for points in signals for time, _ in points}
    keys.add(round(end * 1e15))
    lines = [" ".join(name.ljust(17) for name in COLUMNS)]
    for key in sorted(keys):
        time = key * 1e-15
        values = [time] + [value_at(points, time) for points in signals]
        lines.append(" ".join(f"{value:17.10e}" for value in values))
    return "\n".join(lines) + "\n"


def garble(text):
    """One number in the middle of the file spelt wrong."""
    lines = text.splitlines()
    middle = len(lines) // 2
    lines[middle] = lines[middle].replace("e-", "x-", 1)
    return "\n".join(lines) + "\n"


def cases():
    rows = schedule()
    # Core n's conversion at 0.37 V is the last one
    return {
        "core_delay_line.dat": waveform(rows),
        "core_delay_garbled.dat": garble(waveform(rows)),
        "core_delay_held_low.dat": waveform(schedule(held=0.24)),
        "core_delay_late_fall.dat": waveform(rows, late_fall=True),
        "core_delay_cross.dat": waveform(rows, cross=(0.10, 0.15)),
        "core_delay_silent.dat": waveform(rows, silent=(1, len(rows) - 1)),
        "core_delay_fine_grid.dat": waveform(schedule(step=0.01, points=25)),
    }


def main():
    parser = argparse.ArgumentParser(
        description="write the core_delay_*.dat cases as ngspice's wrdata would, with the clock and "
                    "input timing of benches/model/core_delay.sp")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the cases")
    arguments = parser.parse_args()
    for name, text in cases().items():
        print(f"writing {name}")
        (arguments.out / name).write_text(text)


if __name__ == "__main__":
    main()

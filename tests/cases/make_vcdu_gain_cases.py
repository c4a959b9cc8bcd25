#!/usr/bin/env python3
# VCDU gain test cases

import argparse
from pathlib import Path

HERE = Path(__file__).resolve().parent
SUPPLY = 1.2
PERIOD = 10e-9
FIRST_EDGE = 5e-9
CLOCK_EDGE = 50e-12
OUTPUT_EDGE = 20e-12
COLUMNS = ["time", "v(clk)", "v(outp)", "v(outn)", "v(vinp)", "v(vinn)"]


def line_delay(vin):
    return 500.0 + 5.0 * vin * 1e3


def doubling_delay(vin):
    # Slope rises from 4 ps/mV at 0.15 V to 8 ps/mV at 0.35 V.
    x = vin * 1e3 - 150.0
    return 500.0 + 4.0 * x + 4.0 * x * x / 400.0


def dip_delay(vin):
    # Slope 5 ps/mV except 2.5 ps/mV from 0.24 to 0.26 V.
    x = vin * 1e3
    flat = min(max(x - 240.0, 0.0), 20.0)
    return 500.0 + 5.0 * x - 2.5 * flat


def sweep(settling):
    inputs = [round(0.15 + 0.01 * step, 4) for step in range(21)]
    held = [inputs[0]] * settling
    return [(vinp, round(0.5 - vinp, 4)) for vinp in held + inputs]


def conversions(settling, delay_p=line_delay, delay_n=line_delay, first=None, errors=None,
                silent=None):
    """Return (vinp, vinn, delay_p_ps, delay_n_ps) for each conversion, None for a silent core."""
    pairs = sweep(settling)
    if first is not None:
        pairs[:settling] = [first] * settling
    rows = []
    for index, (vinp, vinn) in enumerate(pairs):
        time_p, time_n = delay_p(vinp), delay_n(vinn)
        measured = index - settling
        if errors and measured in errors:
            time_p += errors[measured]
        if silent is not None and measured == silent:
            time_n = None
        rows.append((vinp, vinn, time_p, time_n))
    return rows


def ramp(time, start, width):
    """Fraction of an edge that starts at start, on a femtosecond grid."""
    return min(max(round((time - start) * 1e15) / round(width * 1e15), 0.0), 1.0)


def waveform(rows, swap=False):
    """Breakpoints of a clock, two core outputs and two held inputs."""
    events = {}

    def at(time, **values):
        key = round(time * 1e15)
        events.setdefault(key, {}).update(values)

    end = FIRST_EDGE + PERIOD * len(rows) + 1e-9
    at(0.0)
    for index, (vinp, vinn, delay_p, delay_n) in enumerate(rows):
        edge = FIRST_EDGE + PERIOD * index
        middle = edge + CLOCK_EDGE / 2
        at(edge)
        at(edge + CLOCK_EDGE)
        for delay in (delay_p, delay_n):
            if delay is not None:
                at(middle + delay * 1e-12 - OUTPUT_EDGE / 2)
                at(middle + delay * 1e-12 + OUTPUT_EDGE / 2)
        at(edge + PERIOD / 2)
        at(edge + PERIOD / 2 + CLOCK_EDGE)
        at(edge + PERIOD / 2 + 2 * CLOCK_EDGE)
        at(edge + PERIOD / 2 + 2 * CLOCK_EDGE + OUTPUT_EDGE)
        if index + 1 < len(rows):
            at(edge + PERIOD / 2 + 500e-12)
            at(edge + PERIOD / 2 + 600e-12)
    at(end)

    def clock(time):
        for index in range(len(rows)):
            edge = FIRST_EDGE + PERIOD * index
            if edge <= time <= edge + PERIOD / 2 + CLOCK_EDGE:
                rise = ramp(time, edge, CLOCK_EDGE)
                fall = ramp(time, edge + PERIOD / 2, CLOCK_EDGE)
                return SUPPLY * (rise - fall)
        return 0.0

    def output(time, which):
        for index, row in enumerate(rows):
            edge = FIRST_EDGE + PERIOD * index
            delay = row[2 + which]
            if delay is None or not edge <= time < edge + PERIOD:
                continue
            rise_start = edge + CLOCK_EDGE / 2 + delay * 1e-12 - OUTPUT_EDGE / 2
            fall_start = edge + PERIOD / 2 + 2 * CLOCK_EDGE
            rise = ramp(time, rise_start, OUTPUT_EDGE)
            fall = ramp(time, fall_start, OUTPUT_EDGE)
            return SUPPLY * max(rise - fall, 0.0)
        return 0.0

    def held(time, which):
        value = rows[0][which]
        for index in range(1, len(rows)):
            step = FIRST_EDGE + PERIOD * (index - 1) + PERIOD / 2
            if time >= step + 600e-12:
                value = rows[index][which]
            elif time > step + 500e-12:
                fraction = ramp(time, step + 500e-12, 100e-12)
                value = rows[index - 1][which] + fraction * (rows[index][which] - rows[index - 1][which])
        return value

    lines = ["".join(name.ljust(19) for name in COLUMNS[:-1]) + COLUMNS[-1].ljust(18)]
    for key in sorted(events):
        time = key * 1e-15
        outp, outn = output(time, 0), output(time, 1)
        if swap:
            outp, outn = outn, outp
        values = [time, clock(time), outp, outn, held(time, 0), held(time, 1)]
        lines.append(" ".join(f"{value:17.10e}" for value in values))
    return "\n".join(lines) + "\n"


def cases(settling):
    middle = (0.25, 0.25)
    return {
        "vcdu_gain_line.dat": waveform(conversions(settling)),
        "vcdu_gain_swapped.dat": waveform(conversions(settling), swap=True),
        "vcdu_gain_bent.dat": waveform(conversions(
            settling, delay_p=lambda vin: line_delay(vin) + 40.0 * ((vin - 0.25) / 0.1) ** 2)),
        "vcdu_gain_outlier_first.dat": waveform(conversions(settling, first=middle, errors={0: 30.0})),
        "vcdu_gain_outlier_last.dat": waveform(conversions(settling, first=middle, errors={20: 30.0})),
        "vcdu_gain_unfired.dat": waveform(conversions(settling, silent=15)),
        "vcdu_gain_bend_p.dat": waveform(conversions(settling, delay_p=doubling_delay)),
        "vcdu_gain_bend_n.dat": waveform(conversions(settling, delay_n=doubling_delay)),
        "vcdu_gain_dip_p.dat": waveform(conversions(settling, delay_p=dip_delay,
                                                    delay_n=doubling_delay)),
        "vcdu_gain_dip_n.dat": waveform(conversions(settling, delay_p=doubling_delay,
                                                    delay_n=dip_delay)),
    }


def main():
    parser = argparse.ArgumentParser(
        description="write the vcdu_gain_*.dat cases as ngspice's wrdata would, with the clock and "
                    "input timing of benches/vcdu_gain.sp")
    parser.add_argument("--settling", type=int, default=4, help="conversions before the sweep")
    parser.add_argument("--out", type=Path, default=HERE, help="folder for the cases")
    arguments = parser.parse_args()
    for name, text in cases(arguments.settling).items():
        print(f"writing {name}")
        (arguments.out / name).write_text(text)


if __name__ == "__main__":
    main()

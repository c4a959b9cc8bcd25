"""Ramtick logic bench: the conversion logic around the real-number model in Icarus"""

import argparse
import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "..", ".."))

SOURCES = ["rtl/ramtick_logic.sv", "model/ramtick_analog.sv", "model/ramtick_model.sv",
           "tests/logic/ramtick_model_tb.sv"]
PARAMETERS = ["tests/cases/ramtick_model_slow.txt", "tests/cases/ramtick_model_fast.txt",
              "tests/cases/ramtick_model_slow_noise.txt"]
FIGURES = ("failures", "unknown_outputs")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")


class BenchError(Exception):
    pass


def read_figures(lines):
    """The bench's two figures; each must be printed exactly once, as a count."""
    found = {}
    for line_number, line in enumerate(lines, 1):
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if name not in FIGURES:
            raise BenchError(f"line {line_number}: '{line.strip()}' is not a figure of the bench")
        if name in found:
            raise BenchError(f"line {line_number}: {name} printed twice")
        if not re.fullmatch(r"[0-9]+", value):
            raise BenchError(f"line {line_number}: {name} '{value}' is not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"the bench printed no {' and no '.join(missing)}")
    return found


def compile_bench(folder):
    program = os.path.join(folder, "ramtick_model_tb.vvp")
    command = ["iverilog", "-g2012", "-Wall", "-o", program] + SOURCES
    print(f"logic_bench: {' '.join(command)}", file=sys.stderr)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    with open(os.path.join(folder, "compile.log"), "w") as log:
        log.write(result.stdout + result.stderr)
    sys.stderr.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"iverilog failed with status {result.returncode}")
    return program


def run_bench(program, parameters, folder):
    """Run the bench, passing its lines on to stderr as they come."""
    command = ["vvp", "-n", program, "+parameters=" + ",".join(parameters)]
    print(f"logic_bench: {' '.join(command)}", file=sys.stderr)
    lines = []
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(command, cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            sys.stderr.write(line)
            lines.append(line.rstrip("\n"))
        status = process.wait()
    if status != 0:
        raise BenchError(f"vvp failed with status {status}")
    return lines


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--parameters", nargs="+", default=PARAMETERS,
                        help="model parameter files, relative to the project")
    options = parser.parse_args(arguments)
    if not options.out:
        print("logic_bench: no run folder, give --out or set SIGNOFF_DIR", file=sys.stderr)
        return 1

    try:
        os.makedirs(options.out, exist_ok=True)
        program = compile_bench(os.path.abspath(options.out))
        lines = run_bench(program, options.parameters, os.path.abspath(options.out))
        figures = read_figures(lines)
    except (OSError, BenchError) as failure:
        print(f"logic_bench: {failure}", file=sys.stderr)
        return 1

    for name in FIGURES:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Ramtick block runs for the real-number model"""

import argparse
import concurrent.futures
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

MODEL_BENCHES = Path(__file__).resolve().parent
ROOT = MODEL_BENCHES.parents[1]
sys.path.insert(0, str(MODEL_BENCHES))
import amplifier_noise  # noqa: E402
import core_delay  # noqa: E402
import model_parameters  # noqa: E402

CIRCUIT = ROOT / "circuit"
KIT = "ihp-sg13g2"
KIT_SPICEINIT = f"{KIT}/libs.tech/ngspice/.spiceinit"
STDCELL = f"{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
STDCELL_NAME = "sg13g2_stdcell.spice"
JOBS = 3

CORE_SCHEMATIC = CIRCUIT / "vcdu_core.spice"
CORE_COPY = "vcdu_core_ramp.spice"
COPY_SUFFIX = "_ramp"

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
LIBRARY = re.compile(r"^\s*\.lib\b", re.IGNORECASE)
SUBCIRCUIT = re.compile(r"^\s*\.subckt\s+(\S+)(.*)$", re.IGNORECASE)
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# Any of these in an ngspice log voids the run. A redefined subcircuit is among them, because
# ngspice keeps the first definition and would quietly mix the schematic with the extraction.
LOG_TROUBLE = re.compile(r"error|warning|fail|abort|too small|singular|redefinition|not found|"
                         r"no such|unknown|cannot|can't|could not", re.IGNORECASE)


class RunError(Exception):
    pass


@dataclass
class Bench:
    name: str
    deck: Path
    post: Path = None
    figures: tuple = ()
    generated: dict = field(default_factory=dict)


def say(text):
    print(f"block_runs: {text}", file=sys.stderr, flush=True)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RunError(f"{name} is not set")
    return value


def spiceinit_text(pdk_root):
    """Start-up lines for every ngspice run: one thread, and the kit's compiled models."""
    path = Path(pdk_root) / KIT_SPICEINIT
    if not path.is_file():
        raise RunError(f"missing the kit's start-up file {path}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) != 2 or fields[0] != "osdi":
            continue
        model = fields[1].strip("'\"").replace("$PDK_ROOT", pdk_root).replace("$PDK", KIT)
        if not Path(model).is_file():
            raise RunError(f"{path}: compiled model {model} is missing")
        lines.append(f"osdi {model}")
    if len(lines) == 3:
        raise RunError(f"{path}: no osdi line")
    return "\n".join(lines) + "\n"


def defined_subcircuits(path):
    names = set()
    for line in Path(path).read_text().splitlines():
        match = SUBCIRCUIT.match(line)
        if match:
            names.add(match.group(1).lower())
    return names


def ramp_port_copy(source=CORE_SCHEMATIC):
    """The schematic core with its ramp node brought out as a port, under new names.

    vcdu_core keeps the ramp node inside, and the noise run must hold that node at the input
    voltage. The copy is made from the schematic at each run, so it can never drift from it, and
    every subcircuit of the file is renamed, so it cannot clash with a cell of the netlist.
    """
    text = Path(source).read_text()
    names = defined_subcircuits(source)
    if "vcdu_core" not in names:
        raise RunError(f"{source}: no vcdu_core subcircuit")
    for name in sorted(names):
        text = re.sub(rf"\b{name}\b", name + COPY_SUFFIX, text, flags=re.IGNORECASE)

    # Add the port
    lines = text.splitlines()
    inside = False
    header = None
    ramp_used = False
    for index, line in enumerate(lines):
        match = SUBCIRCUIT.match(line)
        if match and match.group(1).lower() == "vcdu_core" + COPY_SUFFIX:
            if "ramp" in match.group(2).lower().split():
                raise RunError(f"{source}: vcdu_core already has a ramp port")
            header = index
            inside = True
        elif inside and line.strip().lower().startswith(".ends"):
            inside = False
        elif inside and not line.lstrip().startswith("*") and re.search(r"\bramp\b", line):
            ramp_used = True
    if header is None or not ramp_used:
        raise RunError(f"{source}: vcdu_core has no ramp node")
    lines[header] = lines[header].rstrip() + " ramp"
    title = f"* Copy of {Path(source).name} with ramp as a port, written by block_runs.py"
    return "\n".join([title] + lines) + "\n"


def prepare_deck(deck, header, netlist, stdcell, listed, generated=()):
    """The deck with the corner's header, the cells and the kit's standard cells in place of its own includes."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise RunError(f"{deck}: empty")
    body = []
    for line in lines[1:]:
        if LIBRARY.match(line):
            raise RunError(f"{deck}: '{line.strip()}', the header supplies the models")
        match = INCLUDE.match(line)
        if not match:
            body.append(line)
            continue
        name = match.group(1).strip("'\"")
        if Path(name).name == STDCELL_NAME:
            continue
        if name in generated:
            body.append(f".include {name}")
            continue
        target = (Path(deck).parent / name).resolve()
        if target.parent != CIRCUIT.resolve() or not target.is_file():
            raise RunError(f"{deck}: '{name}' is neither a circuit file of the project nor the kit's standard cells")

        # Leave out what the netlist carries
        own = defined_subcircuits(target)
        if own and own <= listed:
            continue
        if own & listed:
            raise RunError(f"{target}: defines cells of the netlist and others")
        if any(INCLUDE.match(text) for text in target.read_text().splitlines()):
            raise RunError(f"{target}: includes further files")
        body.append(f".include {target}")
    included = [f".include {header}", f".include {netlist}", f".include {stdcell}"]
    return "\n".join([lines[0]] + included + body) + "\n"


def figures_from(text, source):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        if name in found:
            raise RunError(f"{source}: {name} printed twice")
        found[name] = number
    return found


def check_log(path):
    for number, line in enumerate(Path(path).read_text(errors="replace").splitlines(), start=1):
        if LOG_TROUBLE.search(line):
            raise RunError(f"{path}:{number}: {line.strip()}")


def run_bench(bench, base, spiceinit, header, netlist, stdcell, listed):
    """Run one deck and its post script in a folder of its own, and return its figures."""
    started = time.monotonic()
    folder = Path(base) / bench.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(spiceinit)
    for name, text in bench.generated.items():
        (folder / name).write_text(text)
    deck = folder / f"{bench.name}.sp"
    deck.write_text(prepare_deck(bench.deck, header, netlist, stdcell, listed, bench.generated))

    # Simulate
    say(f"{bench.name}: ngspice started")
    log = folder / "run.log"
    with open(log, "w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, stdout=handle,
                                    stderr=subprocess.STDOUT)
        except OSError as error:
            raise RunError(f"{bench.name}: ngspice did not start ({error})")
    if result.returncode != 0:
        raise RunError(f"{bench.name}: ngspice exited with {result.returncode}, see {log}")
    check_log(log)
    found = figures_from(log.read_text(errors="replace"), log)

    # Post script
    if bench.post is not None:
        post_log = folder / "post.log"
        result = subprocess.run([sys.executable, str(bench.post)], cwd=ROOT,
                                env=dict(os.environ, SIGNOFF_DIR=str(folder)),
                                capture_output=True, text=True)
        post_log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            last = (result.stderr.strip().splitlines() or ["no message"])[-1]
            raise RunError(f"{bench.name}: {bench.post.name} exited with {result.returncode}: {last}")
        found.update(figures_from(result.stdout, post_log))

    missing = [name for name in bench.figures if name not in found]
    if missing:
        raise RunError(f"{bench.name}: no {', '.join(missing)} printed")
    elapsed = time.monotonic() - started
    say(f"{bench.name}: done in {elapsed:.0f} s")
    return {name: found[name] for name in bench.figures}, folder, elapsed


def benches():
    """The runs, longest first, so that the short ones fill in beside them."""
    return [
        Bench("core_delay", MODEL_BENCHES / "core_delay.sp"),
        Bench("tdc_zero", ROOT / "benches" / "tdc_zero.sp", ROOT / "benches" / "post" / "tdc_zero.py",
              ("rho_outp_first", "rho_outn_first", "step_ps")),
        Bench("vcdu_gain", ROOT / "benches" / "vcdu_gain.sp", ROOT / "benches" / "post" / "vcdu_gain.py",
              ("gain_ps_per_mv",)),
        Bench("ring_stage", ROOT / "benches" / "ring_stage.sp", figures=("stage_ps",)),
        Bench("amplifier_noise", MODEL_BENCHES / "amplifier_noise.sp",
              generated={CORE_COPY: ramp_port_copy()}),
    ]


def noise_figures(folder):
    # KLU breaks .noise, so the run must have used the default solver
    solvers = [line for line in (folder / "run.log").read_text(errors="replace").splitlines()
               if "Direct Linear Solver" in line]
    if not solvers or any("SPARSE" not in line for line in solvers):
        raise RunError("amplifier_noise: the noise run did not use the default sparse solver")
    each, combined = amplifier_noise.noise_estimate(folder)
    for level, (value, gain) in each.items():
        say(f"amplifier_noise: estimate at {level:.2f} V, {value:.4f} mV rms input-referred, "
            f"low-frequency gain {gain:.2f}")
    say(f"amplifier_noise: estimate {combined:.4f} mV rms over the three inputs, "
        f"{amplifier_noise.BAND_LOW_HZ:g} to {amplifier_noise.BAND_HIGH_HZ:g} Hz")
    return combined


def main():
    parser = argparse.ArgumentParser(description="transistor block runs that set the model's parameters")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (at most {JOBS})")
    arguments = parser.parse_args()
    if not 1 <= arguments.jobs <= JOBS:
        parser.error(f"--jobs must lie between 1 and {JOBS}")

    started = time.monotonic()
    try:
        base = Path(environment("SIGNOFF_DIR"))
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        corner = environment("SIGNOFF_CORNER")
        vdd = environment("SIGNOFF_VDD")
        temp = environment("SIGNOFF_TEMP")
        pdk_root = environment("PDK_ROOT")
        for path in (header, netlist):
            if not Path(path).is_file():
                raise RunError(f"missing {path}")
        stdcell = Path(pdk_root) / STDCELL
        if not stdcell.is_file():
            raise RunError(f"missing the kit's standard cells {stdcell}")
        spiceinit = spiceinit_text(pdk_root)
        (base / ".spiceinit").write_text(spiceinit)
        listed = defined_subcircuits(netlist)
        if not listed:
            raise RunError(f"{netlist}: no subcircuit")
        runs = benches()
    except (RunError, OSError) as error:
        say(f"FAILED: {error}")
        return 1
    say(f"{corner}: {len(runs)} runs, {arguments.jobs} at once, in {base}")

    # Run the benches
    results, failures = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        futures = {pool.submit(run_bench, bench, base, spiceinit, header, netlist, stdcell, listed):
                   bench.name for bench in runs}
        for future in concurrent.futures.as_completed(futures):
            name = futures[future]
            try:
                results[name] = future.result()
            except (RunError, OSError) as error:
                say(f"{name}: FAILED: {error}")
                failures.append(name)
    if failures:
        say(f"FAILED: {', '.join(sorted(failures))}")
        return 1

    # Gather the figures
    try:
        tables = core_delay.delay_tables(results["core_delay"][1] / core_delay.FILE_NAME)
        table = [(vin, delay_p, delay_n)
                 for (vin, delay_p), (_, delay_n) in zip(tables["p"], tables["n"])]
        for line in core_delay.summary(tables):
            say(f"core_delay: {line}")
        say(f"vcdu_gain: {results['vcdu_gain'][0]['gain_ps_per_mv']:.4f} ps/mV, the reference for the model")
        noise = noise_figures(results["amplifier_noise"][1])
        tdc = results["tdc_zero"][0]
        figures = {
            "vdd_v": vdd,
            "temp_c": temp,
            "stage_ps": results["ring_stage"][0]["stage_ps"],
            "rho_outp_first": tdc["rho_outp_first"],
            "rho_outn_first": tdc["rho_outn_first"],
            "noise_p_mv": noise,
            "noise_n_mv": noise,
            "cross_held_v": core_delay.HELD_V,
            "cross_p_ps_per_mv": core_delay.fitted_ps_per_mv(tables["p_held"]),
            "cross_n_ps_per_mv": core_delay.fitted_ps_per_mv(tables["n_held"]),
        }
        say(f"tdc_zero: step {tdc['step_ps']:.3f} ps between two count transitions")
        for name, value in (("stage_ps", figures["stage_ps"]), ("step_ps", tdc["step_ps"])):
            if not value > 0:
                raise RunError(f"{name} is {value}")
        parameters = base / "model_parameters.txt"
        model_parameters.write_parameters(parameters, corner, figures, table)
        model_parameters.read_parameters(parameters)
        model_parameters.write_reference(base / "reference.txt",
                                         results["vcdu_gain"][0]["gain_ps_per_mv"])
    except (core_delay.WaveformError, amplifier_noise.NoiseError,
            model_parameters.ParameterError, RunError, OSError) as error:
        say(f"FAILED: {error}")
        return 1

    for name, (_, _, elapsed) in results.items():
        say(f"{name}: {elapsed:.0f} s")
    say(f"wrote {parameters} and reference.txt, whole stage {time.monotonic() - started:.0f} s")
    print(f"points = {len(table)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

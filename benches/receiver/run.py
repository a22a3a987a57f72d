#!/usr/bin/env python3
"""Run the bo_dff_nclk study decks at both corners and tabulate them."""

import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
NETLIST = ROOT / "build" / "schematic" / "bo_dff_nclk.spice"
DECKS = {"tt": "receiver_tt.cir", "ss": "receiver_ss.cir"}
SUPPLY = {"tt": 1.2, "ss": 1.08}
TIMEOUT_S = 900

STACKS = ("1w15", "1w20", "1w30", "2w15", "2w20", "2w30", "4w15", "4w20", "4w30")
GATES = ("0.4", "0.5", "on")
LEVELS = ("0.4", "0.5")
PHASES_NS = ("2.5", "20")
PHASES = ("1", "2", "3", "4")
STATES = {"1": "D0 Q0", "2": "D1 Q0", "3": "D1 Q1", "4": "D0 Q1"}
COPIES = ("plain", "glitch")
EDGES = ("2", "4")
PARKED = {"low0": 0, "low1": 1, "high0": 0, "high1": 1}

# kind: names of the key fields, then the number of values
KINDS = {
    "stack": (("stack", "gate"), 1),
    "pin": (("level", "phase_ns", "phase"), 1),
    "idle": (("level", "phase_ns", "copy", "phase"), 2),
    "clock_to_q": (("level", "phase_ns", "phase"), 1),
    "setup": (("level", "edge"), 1),
    "hold": (("level", "edge"), 1),
    "static": (("copy",), 2),
}
EXPECTED = {
    "stack": {(stack, gate) for stack in STACKS for gate in GATES},
    "pin": {(level, ns, phase) for level in LEVELS for ns in PHASES_NS for phase in PHASES},
    "idle": {(level, ns, copy, phase) for level in LEVELS for ns in PHASES_NS for copy in COPIES for phase in PHASES},
    "clock_to_q": {(level, ns, phase) for level in LEVELS for ns in PHASES_NS for phase in EDGES},
    "setup": {(level, edge) for level in LEVELS for edge in ("rise", "fall")},
    "hold": {(level, edge) for level in LEVELS for edge in ("rise", "fall")},
    "static": {(copy,) for copy in PARKED},
}


class StudyError(Exception):
    pass


def parse(log, source, supply):
    """RESULT lines of one deck's log as {kind: {key: values}}."""
    results = {kind: {} for kind in KINDS}
    for number, line in enumerate(log.splitlines(), start=1):
        where = f"{source}: line {number}"
        if "failed" in line.lower() or line.lstrip().lower().startswith("error"):
            raise StudyError(f"{where}: {line.strip()}")
        if not line.startswith("RESULT"):
            continue

        fields = line.split()
        kind = fields[1] if len(fields) > 1 else ""
        if kind not in KINDS:
            raise StudyError(f"{where}: unknown result: {line.strip()}")
        names, count = KINDS[kind]
        if len(fields) != 2 + len(names) + count:
            raise StudyError(f"{where}: short or long result line: {line.strip()}")
        key = tuple(fields[2:2 + len(names)])
        if key not in EXPECTED[kind]:
            raise StudyError(f"{where}: unknown {kind} {' '.join(key)}")
        if key in results[kind]:
            raise StudyError(f"{where}: repeated {kind} {' '.join(key)}")
        try:
            values = [float(value) for value in fields[2 + len(names):]]
        except ValueError:
            raise StudyError(f"{where}: not a number: {line.strip()}") from None

        # a receiver that did not hold the data its state is named for
        if kind == "idle" and values[1] > 0.1 * supply:
            raise StudyError(f"{where}: Q is {values[1]:.3g} V off its expected value: {line.strip()}")
        results[kind][key] = values if count > 1 else values[0]

    for kind, keys in EXPECTED.items():
        missing = sorted(keys - results[kind].keys())
        if missing:
            raise StudyError(f"{source}: no {kind} result for {', '.join(' '.join(key) for key in missing)}")
    return results


def run_corner(corner, build):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise StudyError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise StudyError(f"{spiceinit}: the kit's .spiceinit is missing")
    if not NETLIST.is_file():
        raise StudyError(f"{NETLIST}: no schematic netlist, run make schematics first")
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise StudyError("ngspice is not on PATH")

    folder = Path(build) / corner
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    shutil.copy(NETLIST, folder / NETLIST.name)
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    deck = HERE / DECKS[corner]
    try:
        result = subprocess.run([ngspice, "-b", str(deck)], cwd=folder, env=environment,
                                stdin=subprocess.DEVNULL, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise StudyError(f"{deck.name}: ngspice did not finish in {TIMEOUT_S} s") from None

    log = result.stdout + result.stderr
    (folder / "ngspice.log").write_text(log)
    if result.returncode != 0:
        raise StudyError(f"{deck.name}: ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    return parse(log, deck.name, SUPPLY[corner])


def tables(results):
    lines = ["## Clocked stacks", "", "Drain at VDD, current in nA (on: gates at VDD, in uA).", "",
             "| corner | devices | W (um) | gates 0.40 V | gates 0.50 V | on |", "|---|---|---|---|---|---|"]
    for corner, found in results.items():
        for stack in STACKS:
            count, width = stack.split("w")
            values = [found["stack"][(stack, gate)] for gate in GATES]
            lines.append(f"| {corner} | {count} | 0.{width} | {values[0]:.1f} | {values[1]:.1f} | {values[2] / 1000:.1f} |")

    lines += ["", "## Low-phase current", "",
              "Mean supply current over the last 10% of the low phase, in nA, with an ideal clock.", "",
              "| corner | CLK low (V) | low phase (ns) | data | " + " | ".join(STATES.values()) + " |",
              "|---|---|---|---|---|---|---|---|"]
    for corner, found in results.items():
        for level in LEVELS:
            for ns in PHASES_NS:
                for copy in COPIES:
                    values = [found["idle"][(level, ns, copy, phase)][0] for phase in PHASES]
                    lines.append(f"| {corner} | {level} | {ns} | {copy} | " + " | ".join(f"{v:.1f}" for v in values) + " |")

    lines += ["", "## Clock to Q and CLK pin", "",
              "Clock to Q from CLK at VDD/2 to Q at VDD/2 into 5 fF, after a low phase of the length shown. "
              "Pin capacitance is the CLK charge over the rising ramp and 0.24 ns after it, over the swing.", "",
              "| corner | CLK low (V) | low phase (ns) | Q rise (ps) | Q fall (ps) | CLK pin, least (fF) | CLK pin, most (fF) |",
              "|---|---|---|---|---|---|---|"]
    for corner, found in results.items():
        for level in LEVELS:
            for ns in PHASES_NS:
                rise, fall = (found["clock_to_q"][(level, ns, edge)] for edge in EDGES)
                pins = [found["pin"][(level, ns, phase)] for phase in PHASES]
                lines.append(f"| {corner} | {level} | {ns} | {rise:.0f} | {fall:.0f} | {min(pins):.2f} | {max(pins):.2f} |")

    lines += ["", "## Setup and hold", "",
              "Referred to CLK at VDD/2 and D at VDD/2, 2.5 ns low phase, nine bisection steps (about 3 ps).", "",
              "| corner | CLK low (V) | setup, D rising (ps) | setup, D falling (ps) | hold after capturing 1 (ps) | hold after capturing 0 (ps) |",
              "|---|---|---|---|---|---|"]
    for corner, found in results.items():
        for level in LEVELS:
            values = (found["setup"][(level, "rise")], found["setup"][(level, "fall")],
                      found["hold"][(level, "rise")], found["hold"][(level, "fall")])
            lines.append(f"| {corner} | {level} | " + " | ".join(f"{v:.0f}" for v in values) + " |")

    lines += ["", "## Static hold", "",
              "Q stored, D turned over, CLK parked for 2 us at 0.50 V or at VDD.", "",
              "| corner | CLK parked | Q stored | Q after 2 us (V) | result |", "|---|---|---|---|---|"]
    for corner, found in results.items():
        supply = SUPPLY[corner]
        for copy, stored in PARKED.items():
            early, late = found["static"][(copy,)]
            held = abs(early - stored * supply) < 0.1 * supply and abs(late - stored * supply) < 0.1 * supply
            parked = "0.50 V" if copy.startswith("low") else "VDD"
            lines.append(f"| {corner} | {parked} | {stored} | {late:.3f} | {'holds' if held else 'lost'} |")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    build = Path(argv[0]) if argv else Path("build/receiver")
    try:
        with ThreadPoolExecutor(max_workers=len(DECKS)) as pool:
            futures = {corner: pool.submit(run_corner, corner, build) for corner in DECKS}
            results = {corner: future.result() for corner, future in futures.items()}
    except StudyError as error:
        print(f"receiver: {error}", file=sys.stderr)
        return 1

    text = tables(results)
    (build / "results.md").write_text(f"<!-- Generated by benches/receiver/run.py. -->\n\n{text}\n")
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

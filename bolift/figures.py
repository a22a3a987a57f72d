"""The 'name = number' figures that ngspice benches print."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
ASSIGNMENT = re.compile(r"^\s*[A-Za-z_]\w*\s*=")


def read(text, source, error=ValueError):
    """Every figure of a log as {name: [values]}; an error, a failed measure or a garbled figure raises error."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        stripped = line.strip()
        lowered = stripped.lower()
        if "failed" in lowered or lowered.startswith(("error", "fatal")) or "no such vector" in lowered:
            raise error(f"{source}: line {number}: {stripped}")
        match = FIGURE.match(line)
        if match:
            figures.setdefault(match[1].lower(), []).append(float(match[2]))
        elif ASSIGNMENT.match(line):
            raise error(f"{source}: line {number}: not a number: {stripped}")
    return figures

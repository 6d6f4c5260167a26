"""Run the logic benches and print their figures."""

import argparse
import re
import subprocess
import sys

from .measure import MeasureError

BENCHES = {
    "sim": {
        "command": ["build/logic/obj/logic_bench"],
        "figures": ["checks", "failures"],
    },
    "reset": {
        "command": ["vvp", "-n", "build/logic/logic_reset.vvp"],
        "figures": ["checkpoints", "unknown_outputs"],
    },
}

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(text, names):
    """The integer figures of a bench's output, each printed once as `name = N`."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        if not re.fullmatch(r"\d+", value):
            raise MeasureError(f"{name} is not a count: {value}")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"the bench printed no {', '.join(missing)}")
    if "checkpoints" in found and found["checkpoints"] == 0:
        raise MeasureError("the reset test reached no checkpoint")
    if "checks" in found and found["checks"] == 0:
        raise MeasureError("the bench made no check")
    return found


def run(command):
    """Output of one simulation, which must exit cleanly."""
    try:
        result = subprocess.run(command, capture_output=True, text=True, check=False)
    except OSError as error:
        raise MeasureError(f"cannot run {command[0]}: {error}") from error
    sys.stderr.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(command)} exited with {result.returncode}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ingaro.logic", description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    bench = BENCHES[args.bench]
    print(f"running {' '.join(bench['command'])}", file=sys.stderr)
    try:
        found = figures(run(bench["command"]), bench["figures"])
    except MeasureError as error:
        print(f"Error: {error}")
        return 1
    for name in bench["figures"]:
        print(f"{name} = {found[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Flow bench: the control logic through ORFS, passing on the slack and routing figures of
flow/run.sh."""

import math
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ("setup_slack_ns", "hold_slack_ns", "violations")


class FlowError(Exception):
    pass


def figures(text):
    """The three figures of run.sh's output as printed, in order. Any other line, a repeated or
    missing figure, or a value that is no finite number (violations: no count) is an error."""
    found = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        if not equals or name not in FIGURES:
            raise FlowError(f"unexpected line: {line!r}")
        if name in found:
            raise FlowError(f"{name} is printed twice")
        try:
            number = int(value) if name == "violations" else float(value)
        except ValueError:
            raise FlowError(f"{name} is no number: {value!r}") from None
        if not math.isfinite(number) or (name == "violations" and number < 0):
            raise FlowError(f"{name} is no figure: {value!r}")
        found[name] = value.strip()
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise FlowError(f"missing: {', '.join(missing)}")
    return {name: found[name] for name in FIGURES}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    result = subprocess.run([str(ROOT / "flow" / "run.sh"), str(folder)], stdout=subprocess.PIPE, text=True)
    if result.returncode != 0:
        print(f"flow bench failed: flow/run.sh exited with {result.returncode}", file=sys.stderr)
        return 1
    try:
        found = figures(result.stdout)
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

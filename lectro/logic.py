"""Command bench of the control logic: its testbench and its reset test, compiled and run in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lectro_ctrl.sv"
BENCHES = {
    "failures": ROOT / "tests" / "logic" / "lectro_ctrl_tb.sv",
    "unknown_outputs": ROOT / "tests" / "logic" / "lectro_ctrl_reset_tb.sv",
}


class LogicError(Exception):
    pass


def figure(output, name):
    """The count on the single line `name = N` of a bench's output."""
    lines = [line.strip() for line in output.splitlines() if re.match(rf"\s*{name}\b", line)]
    if len(lines) != 1:
        raise LogicError(f"{len(lines)} lines of {name} in the bench's output, and exactly one is expected")
    found = re.fullmatch(rf"{name} = (\d+)", lines[0])
    if not found:
        raise LogicError(f"unreadable line: {lines[0]}")
    return int(found.group(1))


def run(source, folder):
    binary = folder / f"{source.stem}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(source), str(RTL)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"iverilog exited with {compiled.returncode} on {source.name}: {compiled.stderr.strip()}")

    simulated = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=folder)
    (folder / f"{source.stem}.log").write_text(simulated.stdout + simulated.stderr)
    if simulated.returncode != 0:
        lines = (simulated.stdout + simulated.stderr).strip().splitlines() or ["no output"]
        reason = next((line for line in lines if line.startswith(("FATAL", "ERROR"))), lines[-1])
        raise LogicError(f"vvp exited with {simulated.returncode} on {source.name}: {reason}")
    return simulated.stdout


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    found = {}
    try:
        folder.mkdir(parents=True, exist_ok=True)
        for name, source in BENCHES.items():
            found[name] = figure(run(source, folder), name)
    except (OSError, LogicError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Whole-oscillator transients for the command benches, run in signoff's folder for this corner and sample."""

import os
import re
import subprocess
import sys
import threading
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait
from pathlib import Path

from . import stepper as stepping
from .measure import WaveformError, read_table

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "circuits" / "lectro.spice"
CONTROL = ROOT / "circuits" / "lectro_ctrl.spice"
LOGIC = ROOT / "build" / "lectro_ctrl.vvp"


class SimulationError(RuntimeError):
    """ngspice failed, or left no usable waveform."""


class Setting:
    """What signoff gives a command bench: its folder, the corner's header and the cells' netlist."""

    def __init__(self, options=""):
        self.options = options
        try:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        except KeyError as missing:
            raise SimulationError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))


def top_level(folder, name):
    """The top level with the logic's wrapper inlined, its compiled model linked into the run folder.

    Each run gets a link of its own, because the two ranges run side by side in one folder.
    The link's name is in lower case, because ngspice lowers the case of sim_args.
    """
    if not LOGIC.exists():
        raise SimulationError(f"{LOGIC} is missing: run 'make rtl' first")
    link = folder / f"{name.lower()}.vvp"
    try:
        link.unlink(missing_ok=True)
        link.symlink_to(LOGIC)
    except OSError as error:
        raise SimulationError(f"can't link the logic model into {folder}: {error}") from None
    wrapper = re.sub(r'sim_args\s*=\s*\[\s*"[^"]*"', f'sim_args=["./{link.name}"', CONTROL.read_text())
    top = re.sub(r"(?im)^\.include\s+\S*lectro_ctrl\.spice\s*$", "", TOP.read_text())
    return wrapper + "\n" + top


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


class Stimulus:
    """Pin waveforms as time-ordered levels, written as sources behind 1 kOhm with 2 ns edges."""

    EDGE = 2e-9

    def __init__(self, vdd):
        self.vdd = vdd
        self.levels = {}

    def set(self, pin, time, high):
        levels = self.levels.setdefault(pin, [(0.0, 0)])
        if time == 0.0:
            levels[0] = (0.0, high)
        elif levels[-1][1] != high:
            levels.append((time, high))

    def cards(self, pins):
        lines = []
        for pin in pins:
            points = []
            for time, high in self.levels.get(pin, [(0.0, 0)]):
                if points:
                    points.append((time, points[-1][1]))
                points.append((time + self.EDGE * bool(points), high * self.vdd))
            lines += [f"vsrc_{pin} src_{pin} 0 {pwl(points)}", f"rsrc_{pin} src_{pin} {pin} 1k"]
        return lines


PINS = ["en", "range", "trim0", "trim1", "trim2", "trim3", "trim4", "trim_we", "trim_range", "rst_n"]


# The logic runs only at events of its inputs. When ngspice rejects the step in which an input
# crossed its threshold, the retry can place that crossing a little earlier; the Icarus shim of
# d_cosim has already run the logic to the first estimate and cannot step back, so it prints this
# line and applies the input at its own, later time (the one seen in a trim run was 43 ps). The
# logic's inputs are at least 20 ns apart (a trim word and its trim_we), so a shift shorter than
# the wrapper's own output delay, 0.5 ns, changes nothing the logic decides; a longer one fails.
SHIM_REVERSAL = re.compile(r"\s*Error: time reversal \(([-+.\deE]+)->([-+.\deE]+)\) in Icarus Shim VPI!\s*$")
LONGEST_REVERSAL = 0.5e-9


def log_problems(text):
    """The lines of an ngspice log that make its run unusable."""
    problems = []
    for line in text.splitlines():
        reversal = SHIM_REVERSAL.match(line)
        if reversal:
            back = float(reversal.group(1)) - float(reversal.group(2))
            if back > LONGEST_REVERSAL:
                problems.append(f"{line.strip()} (a step back of {back * 1e12:.0f} ps, more than "
                                f"{LONGEST_REVERSAL * 1e12:.0f} ps)")
        elif re.match(r"\s*(Error|ERROR|Fatal)\b|.*Timestep too small|.*simulation\(s\) aborted", line):
            problems.append(line.strip())
    return problems


# CPU seconds of each finished ngspice run, by run name
cpu_seconds = {}


def cpu_lines():
    """Comment lines for the bench's log: the CPU time of each run and their sum."""
    lines = [f"* cpu {name}: {seconds:.1f} s" for name, seconds in sorted(cpu_seconds.items())]
    return lines + [f"* cpu total: {sum(cpu_seconds.values()):.1f} s in {len(cpu_seconds)} runs"]


def waveforms(setting, name, stimulus, stop, temp=None, vdd=None, longest_step=20e-9, probes=(), steps=None):
    """Run the whole oscillator, and return its waveforms by name: time, v(clk), i(vsupply) and probes.

    With steps, a (codes, gate) pair, the trim pins follow the clk-timed writes of lectro.stepper
    instead of the stimulus, and the run ends once the last code is measured; stop is then only
    the latest time that this may take.
    """
    vdd = setting.vdd if vdd is None else vdd
    temp = setting.temp if temp is None else temp
    waveform = setting.folder / f"{name}.txt"
    waveform.unlink(missing_ok=True)
    pins, stepper_cards, until = PINS, [], []
    if steps:
        codes, gate = steps
        table = setting.folder / f"{name.lower()}.states"
        table.write_text(stepping.state_table(codes))
        pins = [pin for pin in PINS if pin not in stepping.OUTPUTS]
        stepper_cards = stepping.cards(table.name, vdd, gate)
        until = [f"stop when v(stepper_done) > {vdd / 2:g}"]
        probes = (*probes, "v(trim_we)", "v(stepper_done)")
    deck = [
        f"* LECTRO {name}",
        f'.include "{setting.header}"',
        f'.include "{setting.netlist}"',
        *([f".option {setting.options}"] if setting.options else []),
        top_level(setting.folder, name),
        f".temp {temp:g}",
        f".param vdd={vdd:g}",
        "vsupply vdd 0 {vdd}",
        "xdut vdd 0 en range trim0 trim1 trim2 trim3 trim4 trim_we trim_range rst_n clk lectro",
        "cload clk 0 50f",
        *stimulus.cards(pins),
        *stepper_cards,
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        # only what is read back is kept in memory, not each of the netlist's nodes at every time point
        f"save v(clk) i(vsupply) {' '.join(probes)}".rstrip(),
        *until,
        f"tran 1n {stop:.6g} 0 {longest_step:.4g}",
        f"wrdata {waveform.name} v(clk) i(vsupply) {' '.join(probes)}".rstrip(),
        ".endc",
        ".end",
    ]
    path = setting.folder / f"{name}.sp"
    path.write_text("\n".join(deck) + "\n")
    log = setting.folder / f"{name}.log"
    with log.open("w") as output:
        process = subprocess.Popen(["ngspice", "-b", path.name], cwd=setting.folder, stdout=output, stderr=subprocess.STDOUT)
        # reaped here rather than by Popen, so that the run's own CPU time can be read
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    cpu_seconds[name] = usage.ru_utime + usage.ru_stime
    problems = log_problems(log.read_text())
    if process.returncode or problems:
        raise SimulationError(f"ngspice failed in {name}: {(problems or ['exit code %d' % process.returncode])[0]}; see {name}.log")
    if not waveform.exists():
        raise SimulationError(f"ngspice wrote no waveform in {name}; see {name}.log")
    try:
        table = read_table(waveform.read_text())
        missing = [column for column in ("time", "v(clk)", *probes) if column not in table]
    except WaveformError as error:
        raise SimulationError(f"{name}: {error}") from None
    if missing:
        raise SimulationError(f"{name}: no column {missing[0]} in its waveform")
    if steps:
        if table["v(stepper_done)"][-1] < vdd / 2:
            raise SimulationError(f"{name} ran to {table['time'][-1]:.4g} s and its last code was not measured by then")
    elif table["time"][-1] < stop * 0.999:
        raise SimulationError(f"{name} stopped at {table['time'][-1]:.4g} s of {stop:.4g} s")
    return table


# ngspice runs at once in one command bench, each on one thread. In CI the trim, drift and model
# benches run at three corners side by side, and at four each the trim and drift benches alone held
# about three processes a core, which cost them 1.5 to 1.7 times their CPU. Two runs always go;
# up to MOST_WORKERS go while the machine has a core to spare, which it has near the end of the
# sign-off, when the last corners' runs would otherwise wait for each other on an idle machine.
WORKERS = 2
MOST_WORKERS = 4
SPARE_LOAD = 1.5
WAIT = 5.0


class _Slots:
    """Admits a run at once while fewer than WORKERS of this bench run, and a further one up to
    MOST_WORKERS only while the load average leaves SPARE_LOAD cores free."""

    def __init__(self):
        self.running = 0
        self.lock = threading.Condition()

    def __enter__(self):
        with self.lock:
            while not self._admits():
                self.lock.wait(WAIT)
            self.running += 1
        return self

    def __exit__(self, *exc):
        with self.lock:
            self.running -= 1
            self.lock.notify_all()

    def _admits(self):
        if self.running < WORKERS:
            return True
        return self.running < MOST_WORKERS and os.getloadavg()[0] < (os.cpu_count() or 1) - SPARE_LOAD


def in_parallel(work, items):
    """work(item) for every item, two or more at a time (see WORKERS); the results in the order of items.

    The first failure cancels the runs that have not started and is raised once the running ones end.
    """
    slots = _Slots()

    def admitted(item):
        with slots:
            return work(item)

    with ThreadPoolExecutor(MOST_WORKERS) as pool:
        futures = [pool.submit(admitted, item) for item in items]
        wait(futures, return_when=FIRST_EXCEPTION)
        failed = [future for future in futures if future.done() and not future.cancelled() and future.exception()]
        if failed:
            for future in futures:
                future.cancel()
            raise failed[0].exception()
        return [future.result() for future in futures]


def run_bench(bench, work, options=""):
    """Print the lines that work(setting) returns; the exit code is 1 when a simulation failed.

    options are spice options of this bench's own, added after those of the configuration.
    """
    try:
        lines = work(Setting(options))
    except (SimulationError, WaveformError) as error:
        print(f"{bench} bench failed: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0

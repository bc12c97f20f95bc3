"""Model bench: the blocks at this corner, the period model built from them, and the whole oscillator beside it."""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import FIRST_EXCEPTION, ThreadPoolExecutor, wait

from . import model
from .measure import WaveformError, average, last_cycle, read_table
from .oscillator import frequency as transistor_frequency
from .simulate import ROOT, WORKERS, SimulationError, cpu_lines, cpu_seconds, log_problems, run_bench

BANDS = ("fast", "slow")
SWEEP_TEMPS = tuple(range(-20, 90, 5))
SWEEP_SUPPLIES = (1.62, 1.8, 1.98)
TRIM_TEMP, TRIM_VDD = 27, 1.8
AGREEMENT_TEMPS = (-20, 27, 85)
# block conditions: three temperatures at 1.8 V, and both ends of the supply at 27 C
BLOCK_TEMPS = (-20, 27, 85)
CONDITIONS = [(temp, TRIM_VDD) for temp in BLOCK_TEMPS] + [(TRIM_TEMP, 1.62), (TRIM_TEMP, 1.98)]
K_NOMINAL = 8 / 25
# levels, as fractions of the threshold, at which the sense node's charge is read
SENSE_LEVELS = (0.5, 0.75, 0.9, 1.0)
# top-level wire loads, as in the top level's floorplan estimate
WIRE_X, WIRE_SENSE, WIRE_OUT = 20e-15, 5e-15, 10e-15

# mismatch from the kit: res_generic_po 0.12 and cap_mim_m3_1 0.0047 over the root of the area in
# um2 (its mismatch constants), and each comparator's offset sigma as the offset bench finds it with
# the kit's mismatch models on the drawn comparator, the worst of its corners in the CI run of
# commit a38f7ba (A 2.67 mV, B 1.56 mV; the specification allows 3 mV)
YIELD_SAMPLES = 100
YIELD_SEED = 20261220
OFFSET_SIGMAS = {"a": 2.67e-3, "b": 1.56e-3}
TIMING_CELL = ROOT / "circuits" / "lectro_timing.spice"
# the delay that the model's waveforms for the delay runs take, about what those runs find
DELAY_GUESS = 8e-9


class Blocks:
    """Runs the block decks of one corner and reads what they print."""

    def __init__(self, setting):
        self.setting = setting
        pins = re.search(r"(?ms)^\.subckt\s+lectro_timing\s+(.*?)\n(?!\+)", TIMING_CELL.read_text())
        if not pins:
            raise SimulationError(f"no lectro_timing subcircuit in {TIMING_CELL}")
        self.word_pins = pins.group(1).replace("+", " ").split()[7:]
        strips = re.findall(r"(?m)^xr2a(\w*?)\d+\s+\S+\s+\S+\s+sky130_fd_pr__res_generic_po\s+w=([\d.]+)\s+l=([\d.]+)",
                            TIMING_CELL.read_text())
        self.strips = [("range" if name == "range" else "main", float(width), float(length)) for name, width, length in strips]
        if not self.strips or "main" not in {kind for kind, _, _ in self.strips}:
            raise SimulationError(f"no R2 strips of side A in {TIMING_CELL}")
        r1 = re.findall(r"(?m)^xr1\d+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_high_po\s+w=([\d.]+)\s+l=([\d.]+)",
                        TIMING_CELL.read_text())
        self.r1_strips = [(float(width), float(length)) for width, length in r1]
        if not self.r1_strips:
            raise SimulationError(f"no R1 strips in {TIMING_CELL}")

    # words of the timing cell

    def words(self, band, code):
        units = 31 - code
        slow = band == "slow"
        levels = {"rng_on": slow}
        for index in range(31):
            levels[f"tf{index}_on"] = not slow and index < units
            levels[f"ts{index}_on"] = slow and index < units
        for name in list(levels):
            levels[name[:-3] + "_n"] = not levels[name]
        return [levels[pin] for pin in self.word_pins]

    # running a deck

    def run(self, name, lines):
        folder = self.setting.folder
        deck = folder / f"{name}.sp"
        deck.write_text("\n".join([f"* LECTRO model block {name}", f'.include "{self.setting.header}"',
                                   f'.include "{self.setting.netlist}"', *lines, ".end"]) + "\n")
        log = folder / f"{name}.log"
        with log.open("w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
            _, status, usage = os.wait4(process.pid, 0)
        cpu_seconds[name] = usage.ru_utime + usage.ru_stime
        text = log.read_text()
        problems = log_problems(text)
        if os.waitstatus_to_exitcode(status) or problems:
            raise SimulationError(f"ngspice failed in {name}: {(problems or ['exit code'])[0]}; see {name}.log")
        return values(text, name)

    # resistors, charge switch and vref over temperature, at each supply

    def resistors(self):
        lines = ["vsupply vdd 0 1.8", "vhigh high 0 1.8", "vlow low 0 0"]
        fast = " ".join("high" if level else "low" for level in self.words("fast", model.RESET_CODE))
        slow = " ".join("high" if level else "low" for level in self.words("slow", model.RESET_CODE))
        lines += [
            f"xfast vdd 0 f_x f_xa f_xb 0 0 {fast} lectro_timing",
            "vfx f_x 0 0.6", "vfxa f_xa 0 0.3", "vfxb f_xb 0 0",
            f"xslow vdd 0 s_x s_xa s_xb 0 0 {slow} lectro_timing",
            "vsx s_x 0 0.6", "vsxa s_xa 0 0.3", "vsxb s_xb 0 0",
            "xthreshold vdd 0 high vref t_x t_xa t_xb t_ya t_yb high low lectro_threshold",
            "vtx t_x 0 0.6", "vtxa t_xa 0 0.59", "rtxb t_xb 0 1meg", "rtya t_ya 0 1k", "rtyb t_yb 0 1k",
            ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        ]
        for supply in SWEEP_SUPPLIES:
            threshold = K_NOMINAL * supply
            lines += [
                f"alter vsupply dc={supply}", f"alter vhigh dc={supply}",
                f"alter vtx dc={threshold + 0.01:.4f}", f"alter vtxa dc={threshold:.4f}",
                "dc temp -20 85 1",
                f"wrdata resistors_{supply:.2f}.txt i(vfx) i(vfxa) i(vsxa) i(vtx) v(vref)",
            ]
        lines.append(".endc")
        self.run("resistors", lines)
        found = {}
        for supply in SWEEP_SUPPLIES:
            table = columns((self.setting.folder / f"resistors_{supply:.2f}.txt").read_text(), "temp-sweep")
            threshold = K_NOMINAL * supply
            for index, temp in enumerate(table["temp-sweep"]):
                temp = round(temp)
                found[temp, supply] = {
                    "r1": (supply - 0.6) / abs(table["i(vfx)"][index]),
                    "r2_fast": 0.3 / abs(table["i(vfxa)"][index]),
                    "r2_slow": 0.3 / abs(table["i(vsxa)"][index]),
                    "r_on": 0.01 / abs(table["i(vtx)"][index]),
                    "vref": table["v(vref)"][index],
                }
            if sorted({temp for temp, other in found if other == supply}) != list(range(-20, 86)):
                raise SimulationError(f"the resistor sweep at {supply} V missed temperatures")
        return found

    # capacitance at the capacitor top for every code, the sense-node and x wiring, and body scale

    def capacitors(self):
        omega = 2 * math.pi * 10e3
        sources = [f"v_{pin} {pin} 0 dc 0" for pin in self.word_pins]
        lines = ["vsupply vdd 0 1.8", *sources,
                 f"xcell vdd meter c_x c_xa c_xb c_ya c_yb {' '.join(self.word_pins)} lectro_timing",
                 "vmeter meter 0 0",
                 "vcx c_x 0 dc 0.6 ac 0", "vcxa c_xa 0 dc 0.3 ac 1", "vcya c_ya 0 dc 0.3 ac 1",
                 "vcxb c_xb 0 0", "vcyb c_yb 0 0",
                 "vprobe probe 0 dc 0 ac 1", "cprobe probe 0 1p scale={sw_fox_poly_cap}",
                 # one R1 strip alone, both ends driven: the kit's body capacitance of res_high_po
                 *[f"xr1probe{index} r1probe{index} r1probe{index} 0 sky130_fd_pr__res_high_po w={width} l={length}\n"
                   f"vr1probe{index} r1probe{index} 0 dc 0 ac 1" for index, (width, length) in enumerate(self.r1_strips)],
                 ".control", "set num_threads=1"]
        levels = {}

        def code_lines(band, code):
            out = []
            for pin, level in zip(self.word_pins, self.words(band, code)):
                if levels.get(pin) != level:
                    out.append(f"alter v_{pin} dc={1.8 if level else 0}")
                    levels[pin] = level
            return out

        def measure(name, current="i(vcxa) + i(vcya)"):
            return ["ac lin 1 10k 10k", f"let {name} = abs(imag({current})) / {omega!r}",
                    f'echo "{name} = $&{name}"']

        for temp in (TRIM_TEMP, *[other for other in BLOCK_TEMPS if other != TRIM_TEMP]):
            lines.append(f"option temp={temp}")
            for band in BANDS:
                codes = model.CODES if temp == TRIM_TEMP else [model.RESET_CODE]
                for code in codes:
                    lines += code_lines(band, code) + measure(f"c_{band}_{code}_{temp + 100}")
        lines.append(f"option temp={TRIM_TEMP}")
        lines += code_lines("fast", model.RESET_CODE)
        # to vss alone, so that each body capacitor counts with its node's share of the drive
        lines += ["alter vcya ac=0"] + measure("c_sense_only", "i(vmeter)")
        lines += ["alter vcxa ac=0", "alter vcx ac=1"] + measure("c_x_cell", "i(vcx)")
        for index in range(len(self.r1_strips)):
            lines += [f"let c_r1_{index} = abs(imag(i(vr1probe{index}))) / {omega!r}", f'echo "c_r1_{index} = $&c_r1_{index}"']
        lines += ["let body_scale = abs(imag(i(vprobe))) / {:.10g} / 1e-12".format(omega), 'echo "body_scale = $&body_scale"',
                  ".endc"]
        return self.run("capacitors", lines)

    # sense node and x with the comparators, threshold and bias: charge to the threshold

    def sense(self):
        def charge_deck(condition):
            temp, supply = condition
            threshold = K_NOMINAL * supply
            tag = f"{temp + 100}_{supply * 100:.0f}"
            ramp_end = 2.6e-6 + 350e-9 * (threshold + 0.05) / threshold
            lines = [f"vsupply vdd 0 {supply}",
                     f"ven en_src 0 pwl(0 0 100n 0 102n {supply})", "ren en_src en 1k",
                     "xbias vdd 0 en ib_a ib_b lectro_bias",
                     "xthreshold vdd 0 en vref x xa xb ya yb phia phib lectro_threshold",
                     # A stores vref once it has settled, not during its start-up overshoot, and then compares
                     f"vphia phia 0 pwl(0 0 2.5u 0 2.502u {supply})", "vphib phib 0 0",
                     "rya ya 0 1k", "ryb yb 0 1k", "rxb xb 0 1meg",
                     "xcompa vdd 0 vref xa ib_a phia reset_n lectro_comparator",
                     "xcompb vdd 0 vref xb ib_b phib set_n lectro_comparator",
                     "xlatch vdd 0 en set_n reset_n phi_a_free phi_b_free clk_free lectro_latch",
                     f"cw_x x 0 {WIRE_X}", f"cw_xa xa 0 {WIRE_SENSE}", f"cw_xb xb 0 {WIRE_SENSE}",
                     f"cw_set set_n 0 {WIRE_OUT}", f"cw_reset reset_n 0 {WIRE_OUT}",
                     f"vsense xa 0 pwl(0 0 2.6u 0 {ramp_end:.6g} {threshold + 0.05:.5f})",
                     f".temp {temp}",
                     ".control", "set num_threads=1",
                     "tran 0.5n 3u 0 1n"]
            # the charge delivered up to each level; the input pair's capacitance grows near the threshold
            for index, fraction in enumerate(SENSE_LEVELS):
                lines += [f"meas tran reached when v(xa)={fraction * threshold:.5f} rise=1",
                          "meas tran delivered integ i(vsense) from=2.6u to=$&reached",
                          f"let charge_{index}_{tag} = abs(delivered)",
                          f'echo "charge_{index}_{tag} = $&charge_{index}_{tag}"']
            lines.append(".endc")
            return self.run(f"sense_{tag}", lines)

        found = {}
        for part in map(charge_deck, CONDITIONS):
            found.update(part)
        # x with both switches open
        lines_x = ["vsupply vdd 0 1.8", "ven en 0 1.8",
                   "xthreshold vdd 0 en vref x xa xb ya yb 0 0 lectro_threshold",
                   "vx x 0 dc 0.6 ac 1", "rxa xa 0 1meg", "rxb xb 0 1meg", "rya ya 0 1k", "ryb yb 0 1k",
                   f"cw_x x 0 {WIRE_X}", ".control", "set num_threads=1"]
        for temp, supply in CONDITIONS:
            tag = f"{temp + 100}_{supply * 100:.0f}"
            lines_x += [f"option temp={temp}", f"alter vsupply dc={supply}", f"alter ven dc={supply}",
                        "ac lin 1 10k 10k", f"let c_x_{tag} = abs(imag(i(vx))) / {2 * math.pi * 10e3!r}",
                        f'echo "c_x_{tag} = $&c_x_{tag}"']
        lines_x.append(".endc")
        found.update(self.run("sense_x", lines_x))
        return found

    # comparator offsets as the oscillator uses them, stored on vref and then crossed slowly, without mismatch

    def offsets(self):
        found = {}
        for temp, supply in CONDITIONS:
            tag = f"{temp + 100}_{supply * 100:.0f}"
            level = self.run(f"divider_{tag}", divider_lines(temp, supply, tag)).get(f"level_{tag}")
            if level is None:
                raise SimulationError(f"divider_{tag} printed no level; see divider_{tag}.log")
            found.update(self.run(f"offsets_{tag}", offset_lines(temp, supply, level)))
        return found

    # delay from the threshold crossing to the swapped phases, on the sense-node waveform

    def delays(self, name, supply, temp, band, waveform, offsets, half):
        """waveform: (time, volts) of the sense node from the model, from the switch closing to past the
        crossing. The two sense nodes take turns of length half as in the oscillator, B, A, then B again,
        each rising to the end of its waveform and then falling back to 0 V as through R2."""
        # The latch is enabled only once the bias and vref have settled, so that A does not store a
        # threshold during vref's start-up overshoot. A then fires on the last part of its own
        # waveform, and each threshold that is measured was stored at a swap of the phases.
        kick = 2.6e-6
        first = kick + KICK
        stop = first + 3 * half + 100e-9

        def turn(start):
            rise = [(start + time, volts) for time, volts in waveform]
            end, top = waveform[-1]
            return rise + fall(start + end, top, 2 * half - end)

        def fall(start, top, room):
            # the fall ends before the same node's next turn
            span = min(300e-9, 0.9 * room)
            return [(start + share * span, top * math.exp(-share * span / 60e-9)) for share in (0.07, 0.2, 0.5)] + [(start + span, 0.0)]

        def pwl(points):
            return "pwl(0 0 " + " ".join(f"{time:.7g} {volts:.5f}" for time, volts in points) + ")"

        end = waveform[-1][0]
        tail = [(kick + time - end + KICK, volts) for time, volts in waveform if time > end - KICK]
        kicked = [(kick - 1e-9, 0.0), *tail, *fall(kick + KICK, waveform[-1][1], half)]
        lines = [f"vsupply vdd 0 {supply}", f"ven en_src 0 pwl(0 0 100n 0 102n {supply})", "ren en_src en 1k",
                 "xbias vdd 0 en ib_a ib_b lectro_bias",
                 "xthreshold vdd 0 en vref x xa xb ya yb phi_a phi_b lectro_threshold",
                 "rya ya 0 1k", "ryb yb 0 1k",
                 "xcompa vdd 0 vref xa ib_a phi_a reset_n lectro_comparator",
                 "xcompb vdd 0 vref xb ib_b phi_b set_n lectro_comparator",
                 f"vrun run_src 0 pwl(0 0 2.5u 0 2.502u {supply})", "rrun run_src run 1k",
                 "xlatch vdd 0 run set_n reset_n phi_a phi_b clk lectro_latch",
                 f"cw_x x 0 {WIRE_X}", f"cw_xa xa 0 {WIRE_SENSE}", f"cw_xb xb 0 {WIRE_SENSE}",
                 f"cw_set set_n 0 {WIRE_OUT}", f"cw_reset reset_n 0 {WIRE_OUT}", "cload clk 0 50f",
                 f"vsa sa 0 {pwl(kicked + turn(first + half))}",
                 f"vsb sb 0 {pwl(turn(first) + turn(first + 2 * half))}",
                 "rsa sa xa 1k", "rsb sb xb 1k",
                 f".temp {temp}",
                 ".control", "set num_threads=1",
                 f"tran 0.2n {stop:.7g} 0 1n"]
        # each threshold is vref when the comparator's own phase rose, plus its offset
        turns = (("a", "xa", "phi_a", "phi_b", first, first + half), ("b", "xb", "phi_b", "phi_a", first + half, first + 2 * half))
        for side, node, own, other, before, start in turns:
            lines += [f"meas tran stored_{side} find v(vref) when v({own})={supply / 2} rise=1 td={before:.7g}",
                      f"let level_{side} = stored_{side} + {offsets[side]:.6g}",
                      f"meas tran cross_{side} when v({node})=$&level_{side} rise=1 td={start:.7g}",
                      f"meas tran swap_{side} when v({other})={supply / 2} rise=1 td={start:.7g}",
                      f'echo "vref_{side} = $&stored_{side}"',
                      f"let delay_{side} = swap_{side} - cross_{side}", f'echo "delay_{side} = $&delay_{side}"']
        lines.append(".endc")
        return self.run(name, lines)


def divider_lines(temp, supply, tag):
    """The divider's level with the oscillator stopped, as the offset runs cross it."""
    return [*_divider(supply), f".temp {temp}", ".control", "set num_threads=1", "op",
            f"let level_{tag} = v(vref)", f'echo "level_{tag} = $&level_{tag}"', ".endc"]


def _divider(supply):
    return [f"vsupply vdd 0 {supply}", f"ven en 0 {supply}",
            "xbias vdd 0 en ib_a ib_b lectro_bias",
            "xthreshold vdd 0 en vref x xa_switch xb_switch ya yb 0 0 lectro_threshold",
            "rx x 0 1meg", "rya ya 0 1k", "ryb yb 0 1k"]


def offset_lines(temp, supply, threshold):
    """Both comparators zero on vref until 2.5 us, then compare while both sense nodes step to 15 mV
    below the divider's level and ramp across it at 0.02 mV/ns. The offset is the sense node at the
    output's fall against vref just before the threshold was stored.

    The ramp is centred on the level that the divider gives in this run's own netlist, so that a
    divider off its ratio still leaves the crossing inside the ramp."""
    tag = f"{temp + 100}_{supply * 100:.0f}"
    lines = [*_divider(supply),
             f"vphi compare 0 pwl(0 0 2.5u 0 2.502u {supply})",
             f"vramp ramp 0 pwl(0 0 2.5u 0 2.516u {threshold - 0.015:.5f} 4.016u {threshold + 0.015:.5f})",
             "rxa ramp xa 10k", "rxb ramp xb 10k",
             "xcompa vdd 0 vref xa ib_a compare reset_n lectro_comparator",
             "xcompb vdd 0 vref xb ib_b compare set_n lectro_comparator",
             "xlatch vdd 0 en set_n reset_n phi_a_free phi_b_free clk_free lectro_latch",
             f"cw_set set_n 0 {WIRE_OUT}", f"cw_reset reset_n 0 {WIRE_OUT}",
             f".temp {temp}",
             ".control", "set num_threads=1",
             "save v(vref) v(xa) v(xb) v(reset_n) v(set_n)",
             "tran 0.5n 4.1u 0 5n",
             "meas tran vref_level avg v(vref) from=2.3u to=2.49u"]
    for side, node, out in (("a", "xa", "reset_n"), ("b", "xb", "set_n")):
        lines += [f"meas tran trip_{side} when v({out})={supply / 2} fall=1 td=2.6u",
                  f"meas tran sense_{side} find v({node}) at=trip_{side}",
                  f"let offset_{side}_{tag} = sense_{side} - vref_level",
                  f'echo "offset_{side}_{tag} = $&offset_{side}_{tag}"']
    return lines + [".endc"]


def values(text, name):
    """Every 'name = number' line that a deck echoed; a name printed twice, or a bad number, fails."""
    found = {}
    for line in text.splitlines():
        # echo writes "name = value"; meas pads its own lines, which are left out
        match = re.fullmatch(r"([a-z]\w*) = (\S+)", line.strip()) if "  " not in line.strip() else None
        if not match:
            continue
        key, number = match.groups()
        try:
            value = float(number)
        except ValueError:
            raise SimulationError(f"{name}: {key} is not a number: {number}") from None
        if not math.isfinite(value) or key in found:
            raise SimulationError(f"{name}: {key} is not finite or printed twice")
        found[key] = value
    return found


def columns(text, scale):
    rows = [line.split() for line in text.splitlines() if line.strip()]
    if not rows or rows[0][0] != scale:
        raise SimulationError(f"a table does not start with {scale}")
    names = rows[0]
    table = {key: [] for key in names}
    for row in rows[1:]:
        if len(row) != len(names):
            raise SimulationError("a table row has the wrong number of values")
        for key, word in zip(names, row):
            table[key].append(float(word))
    return table


def need(found, key):
    if key not in found:
        raise SimulationError(f"a block deck printed no {key}")
    return found[key]


def across_conditions(value, temp, vdd):
    """value(temperature, supply) at the block conditions, taken to any condition: quadratic in
    temperature through the 1.8 V values, shifted by the supply's effect at 27 C."""
    base = model.quadratic([(temp_, value(temp_, TRIM_VDD)) for temp_ in BLOCK_TEMPS])(temp)
    at_27 = {supply: value(TRIM_TEMP, supply) for supply in (1.62, TRIM_VDD, 1.98)}
    return base + model.quadratic([(supply, at_27[supply] - at_27[TRIM_VDD]) for supply in at_27])(vdd)


class Corner:
    """The model's parameters at this corner, from the block decks."""

    def __init__(self, runner, results):
        self.runner = runner
        self.dc = results["resistors"]
        self.caps = results["capacitors"]
        self.sense = results["sense"]
        self.offset_values = results["offsets"]
        self.blocks_found = {**self.sense, **self.offset_values}
        self.delay_table = {}
        self.slope_table = {}
        self.body_scale = need(self.caps, "body_scale")

        # body capacitance of each strip, as added to the extracted cell (0.217 fF/um at a scale of 1)
        self.body = {}
        for kind, width, length in runner.strips:
            area = 106.13e-18 * width * length + 2 * 55.27e-18 * length
            self.body.setdefault(kind, []).append(area * self.body_scale)

    # quantities at any temperature and supply

    def at_conditions(self, key, temp, vdd):
        """A value of the sense and offset runs at any temperature and supply."""
        return across_conditions(lambda temp_, supply: need(self.blocks_found, f"{key}_{temp_ + 100}_{supply * 100:.0f}"),
                                 temp, vdd)

    def r1(self, temp):
        total = self.dc[temp, TRIM_VDD]["r1"]
        lengths = [length for _, length in self.runner.r1_strips]
        return tuple(total * length / sum(lengths) for length in lengths)

    def c_r1(self):
        return tuple(need(self.caps, f"c_r1_{index}") for index in range(len(self.runner.r1_strips)))

    def c_x(self, temp, vdd):
        # the cell's x measurement, driven at x with vdd grounded, sees each R1 node's body
        # capacitance with the square of its share of R1 from vdd
        lengths = [length for _, length in self.runner.r1_strips]
        bodies = self.c_r1()
        seen, position = 0.0, 0.0
        for body, length in zip(bodies, lengths):
            seen += body / 2 * (position / sum(lengths)) ** 2 + body / 2 * ((position + length) / sum(lengths)) ** 2
            position += length
        return self.at_conditions("c_x", temp, vdd) + need(self.caps, "c_x_cell") - seen

    def c_sense(self, temp, vdd):
        """(fraction of the threshold, incremental capacitance) for each stretch of the sense node's rise.

        The ramp charged the sense node and, through the closed switch, x; x's part is taken off,
        and the timing cell's own wire on the sense node is added."""
        wire = need(self.caps, "c_sense_only") - self.weighted_body()
        x_part = self.at_conditions("c_x", temp, vdd)
        threshold = K_NOMINAL * vdd
        found, below, charge_below = [], 0.0, 0.0
        for index, fraction in enumerate(SENSE_LEVELS):
            charge = self.at_conditions(f"charge_{index}", temp, vdd)
            found.append((fraction, (charge - charge_below) / ((fraction - below) * threshold) - x_part + wire))
            below, charge_below = fraction, charge
        return tuple(found)

    def weighted_body(self):
        """The body capacitance that the cell's sense-node measurement sees with the capacitor top grounded."""
        strips = self.body["main"] + self.body.get("range", [])
        resistances = [length for _, _, length in self.runner.strips]
        total, seen, position = sum(resistances), 0.0, 0.0
        for body, length in zip(strips, resistances):
            # each strip's body is half at either end; a node's weight is its share of R2 to the top
            seen += body / 2 * (1 - position / total) + body / 2 * (1 - (position + length) / total)
            position += length
        return seen

    def r2_strips(self, temp, band):
        total = self.dc[temp, TRIM_VDD]["r2_fast" if band == "fast" else "r2_slow"]
        lengths = [length for kind, _, length in self.runner.strips if band == "fast" or kind == "main"]
        return tuple(total * length / sum(lengths) for length in lengths)

    def c_body(self, band):
        if band == "fast":
            return tuple(self.body["main"] + self.body.get("range", [])), 0.0
        return tuple(self.body["main"]), sum(self.body.get("range", []))

    def c_top(self, temp, band, code):
        all_body = sum(self.body["main"] + self.body.get("range", []))
        sense_wire = need(self.caps, "c_sense_only") - self.weighted_body()

        def top(temp_, code_):
            # both ends driven together: the top, every strip's body and the sense-node wire
            return need(self.caps, f"c_{band}_{code_}_{temp_ + 100}") - all_body - sense_wire
        ratio = model.quadratic([(temp_, top(temp_, model.RESET_CODE)) for temp_ in BLOCK_TEMPS])(temp)
        return top(TRIM_TEMP, code) * ratio / top(TRIM_TEMP, model.RESET_CODE)

    def offset(self, temp, vdd, comparator):
        return self.at_conditions(f"offset_{comparator}", temp, vdd)

    def dynamic(self, temp, vdd, band, slope, key):
        """A value of the delay runs (the delay, or vref's shift at the crossing) at any condition: quadratic
        in temperature at 1.8 V, shifted by the supply's effect at 27 C, and by the slope's at 27 C and 1.8 V."""
        table = self.delay_table
        if not table:
            return DELAY_GUESS if key in ("a", "b") else 0.0

        base = across_conditions(lambda temp_, supply: table[band, temp_, supply][key], temp, vdd)
        slopes = self.slope_table.get(band)
        if slope is None or not slopes or key == "slope":
            return base
        # the runs at this condition had the reset code's slope; another code's slope moves the value
        # as it does at 27 C and 1.8 V
        points = sorted((math.log(rate), found[key]) for rate, found in slopes.items())
        curve = model.quadratic(points) if len(points) == 3 else (lambda x: points[0][1])
        return base + curve(math.log(slope)) - curve(math.log(self.dynamic(temp, vdd, band, None, "slope")))

    def delay(self, temp, vdd, band, slope, comparator):
        return self.dynamic(temp, vdd, band, slope, comparator)

    def vref_shift(self, temp, vdd, band, slope, comparator):
        # In the fast range vref at the crossing follows the turns' timing in the delay runs more than
        # the circuit (record of model_agreement attempts), so the model takes vref at rest there.
        if band == "fast":
            return 0.0
        return self.dynamic(temp, vdd, band, slope, f"shift_{comparator}")

    def blocks(self, mismatch=None):
        return model.Blocks(
            r1=self.r1,
            c_r1=self.c_r1,
            r2_strips=self.r2_strips,
            c_body=self.c_body,
            r_on=lambda temp, vdd: self.dc[temp, vdd]["r_on"],
            c_x=self.c_x,
            c_sense=self.c_sense,
            c_top=self.c_top,
            vref=lambda temp, vdd: self.dc[temp, vdd]["vref"],
            offset=self.offset,
            delay=self.delay,
            vref_shift=self.vref_shift,
            mismatch=mismatch or {},
        )


def sense_waveform(blocks, temp, vdd, band, code, after):
    """The model's sense-node waveform from the switch closing to after past the crossing, and its slope there."""
    side = blocks.side(temp, vdd, band, code, "a", None)
    _, half_a, half_b = model.period(side, side, vdd)
    end = half_a.time + after
    times = [end * (index / 60) ** 2 for index in range(61)]
    return list(zip(times, model.sense_voltages(side, vdd, half_b.shared, times))), half_a.slope, half_a.time


def gather(futures):
    """The results of futures, in order; the first failure is raised and the waiting runs are dropped."""
    wait(futures, return_when=FIRST_EXCEPTION)
    for future in futures:
        if future.done() and future.exception():
            for other in futures:
                other.cancel()
            raise future.exception()
    return [future.result() for future in futures]


# Each turn of the delay runs lasts until this long after the model's crossing, longer than any
# comparator's delay, so that the comparator fires before the other side starts; a run whose
# comparator still does not fire is made again with turns half as long again.
TURN = 100e-9
LONGER_TURN = 1.5
# A's kick is the last 120 ns of its waveform, which starts 20 ns before the model's crossing
KICK = TURN + 20e-9


def delay_runs(pool, corner, runs, label="delay"):
    """Delay runs, each (band, temperature, supply, code)."""
    runner = corner.runner
    blocks = corner.blocks()

    def one(run):
        band, temp, supply, code = run
        offsets = {side: corner.offset(temp, supply, side) for side in "ab"}
        name = f"{label}_{band}_{temp + 100}_{supply * 100:.0f}_{code}"
        try:
            waveform, slope, crossing = sense_waveform(blocks, temp, supply, band, code, TURN)
            found = runner.delays(name, supply, temp, band, waveform, offsets, crossing + TURN)
        except SimulationError:
            # a comparator that has not fired when the other side starts may not fire at all, because
            # the other sense node's jump lifts vref
            longer = TURN * LONGER_TURN
            waveform, slope, crossing = sense_waveform(blocks, temp, supply, band, code, longer)
            found = runner.delays(name + "_longer", supply, temp, band, waveform, offsets, crossing + longer)
        # vref as the comparator stored it, against its level at rest
        rest = corner.dc[temp, supply]["vref"]
        values_ = {side: need(found, f"delay_{side}") for side in "ab"}
        values_.update({f"shift_{side}": need(found, f"vref_{side}") - rest for side in "ab"})
        return slope, values_

    return [pool.submit(one, run) for run in runs]


def every_delay_run():
    """The block conditions at the reset code, and codes 0 and 31 at 27 C and 1.8 V, in both ranges."""
    runs = []
    for band in BANDS:
        runs += [(band, temp, supply, model.RESET_CODE) for temp, supply in CONDITIONS]
        runs += [(band, TRIM_TEMP, TRIM_VDD, code) for code in (model.CODES[0], model.CODES[-1])]
    return runs


def keep_delays(corner, results):
    corner.slope_table = {band: {} for band in BANDS}
    for (band, temp, supply, code), (slope, delays) in results.items():
        if code == model.RESET_CODE:
            corner.delay_table[band, temp, supply] = dict(delays, slope=slope)
        if (temp, supply) == (TRIM_TEMP, TRIM_VDD):
            corner.slope_table[band][slope] = delays


def workers():
    """Two ngspice runs at once, as the other command benches, or four when the machine is nearly idle,
    as it is when the model bench runs alone under a planted fault after the rest of the sign-off."""
    return 4 if os.getloadavg()[0] < 4 else WORKERS


def sweep(setting):
    runner = Blocks(setting)
    decks = {"resistors": runner.resistors, "capacitors": runner.capacitors, "sense": runner.sense,
             "offsets": runner.offsets}
    # the whole oscillator at the reset code, both ranges, at three temperatures and 1.8 V; slow first,
    # because its runs are the longest
    transistor_runs = [(band, temp) for band in ("slow", "fast") for temp in AGREEMENT_TEMPS]
    with ThreadPoolExecutor(workers()) as pool:
        block_futures = [pool.submit(work) for work in decks.values()]
        transistor_futures = [pool.submit(transistor_frequency, setting, band, model.RESET_CODE, temp, TRIM_VDD,
                                          f"osc_{band}_{temp + 100}") for band, temp in transistor_runs]
        corner = Corner(runner, dict(zip(decks, gather(block_futures))))
        runs = every_delay_run()
        delays = dict(zip(runs, gather(delay_runs(pool, corner, runs))))
        keep_delays(corner, delays)
        measured = dict(zip(transistor_runs, gather(transistor_futures)))
    blocks = corner.blocks()

    lines = []
    # block values
    for temp in AGREEMENT_TEMPS:
        row = corner.dc[temp, TRIM_VDD]
        lines.append(f"* {temp} C, 1.8 V: R1 {row['r1'] / 1e3:.2f} kOhm, R2 fast {row['r2_fast'] / 1e3:.2f} kOhm, "
                     f"R2 slow {row['r2_slow'] / 1e3:.2f} kOhm, switch {row['r_on']:.1f} Ohm, vref {row['vref'] * 1e3:.2f} mV, "
                     f"Cp {' '.join(f'{value * 1e15:.1f}' for _, value in corner.c_sense(temp, TRIM_VDD))} fF, Cx {corner.c_x(temp, TRIM_VDD) * 1e15:.1f} fF, "
                     f"C fast {corner.c_top(temp, 'fast', model.RESET_CODE) * 1e12:.4f} pF, "
                     f"C slow {corner.c_top(temp, 'slow', model.RESET_CODE) * 1e12:.4f} pF")
    for (band, temp, supply, code), (slope, found) in sorted(delays.items()):
        lines.append(f"* delay {band} {temp} C {supply} V code {code}: slope {slope * 1e-6:.4f} mV/ns, "
                     f"A {found['a'] * 1e9:.2f} ns, B {found['b'] * 1e9:.2f} ns, vref stored "
                     f"{found['shift_a'] * 1e3:+.3f} and {found['shift_b'] * 1e3:+.3f} mV from rest")
    for temp, supply in CONDITIONS:
        lines.append(f"* offset {temp} C {supply} V: A {corner.offset(temp, supply, 'a') * 1e3:.3f} mV, "
                     f"B {corner.offset(temp, supply, 'b') * 1e3:.3f} mV")
    lines.append(f"* R2 body {sum(corner.c_body('fast')[0]) * 1e15:.1f} fF a side, scale {corner.body_scale:.4f}")

    # the clock output and the supply current while disabled, from the same whole-oscillator runs: after
    # the reset and the trim write, before enable
    for band, temp in transistor_runs:
        table = read_table((setting.folder / f"osc_{band}_{temp + 100}.txt").read_text())
        duty, rise, fall = last_cycle(table["time"], table["v(clk)"], TRIM_VDD)
        disabled = -average(table["time"], table["i(vsupply)"], 230e-9, 295e-9)
        lines.append(f"* output {band} {temp} C 1.8 V: duty {duty:.2f}%, rise {rise * 1e9:.3f} ns, fall {fall * 1e9:.3f} ns "
                     f"into 50 fF; supply current while disabled {disabled * 1e9:.2f} nA")

    # agreement
    worst = 0.0
    for (band, temp), found in sorted(measured.items()):
        predicted = blocks.frequency(temp, TRIM_VDD, band, model.RESET_CODE)
        error = (predicted / found - 1) * 100
        worst = max(worst, abs(error))
        lines.append(f"* agreement {band} {temp} C: transistors {found / 1e3:.3f} kHz, model {predicted / 1e3:.3f} kHz, {error:+.3f}%")
    lines.append(f"agree_pct = {worst:.4f}")

    # untrimmed, at the reset code
    lines.append(f"f_fast_mhz = {blocks.frequency(TRIM_TEMP, TRIM_VDD, 'fast', model.RESET_CODE) / 1e6:.5f}")
    lines.append(f"f_slow_khz = {blocks.frequency(TRIM_TEMP, TRIM_VDD, 'slow', model.RESET_CODE) / 1e3:.4f}")

    # trim search and fine sweeps
    for band in BANDS:
        table = model.trim_table(blocks, band)
        figures = model.trim_figures(table, band)
        lines += [f"* model {band} code {code}: {table[code] / 1e3:.3f} kHz" for code in sorted(table)]
        lines.append(f"* model {band} trim: code {figures['code']}, error {figures['error_pct']:.3f}%, span down "
                     f"{figures['span_down_pct']:.2f}%, up {figures['span_up_pct']:.2f}%, step {figures['step_pct']:.3f}%")
        lines.append(f"trim_{band}_pct = {figures['error_pct']:.4f}")
        worst, reference, points = model.drift(blocks, band, figures["code"], SWEEP_TEMPS, SWEEP_SUPPLIES)
        for (temp, vdd), value in sorted(points.items()):
            lines.append(f"* sweep {band} {temp} C {vdd} V: {value / 1e3:.4f} kHz, {(value / reference - 1) * 100:+.3f}%")
        lines.append(f"drift_{band}_pct = {worst:.4f}")

    # frequency yield over mismatch: some code within 1% at 27 C and 1.8 V
    r2_sigma = 0.12 / math.sqrt(sum(width * length for _, width, length in runner.strips)) 
    c_sigma = 0.0047 / math.sqrt(4 * 15.411 ** 2)
    draws = model.mismatch_draws(YIELD_SAMPLES, YIELD_SEED, OFFSET_SIGMAS, r2_sigma, c_sigma)
    for band in BANDS:
        good, drifts = 0, []
        nominal = model.trim_table(blocks, band)
        step = (nominal[model.CODES[-1]] / nominal[model.CODES[0]]) ** (1 / (len(model.CODES) - 1))
        for draw in draws:
            sample = model.with_mismatch(blocks, draw)
            tried = model.search(sample, band, step)
            code = model.best_code(tried, band)
            good += abs(tried[code] / model.TARGET_HZ[band] - 1) <= 0.01
            drifts.append(model.drift(sample, band, code, BLOCK_TEMPS, SWEEP_SUPPLIES)[0])
        drifts.sort()
        lines.append(f"* yield {band}: {good} of {len(draws)} samples trim within 1%; drift over "
                     f"the 3 x 3 grid, median {drifts[len(drifts) // 2]:.3f}%, worst {drifts[-1]:.3f}%")
        lines.append(f"yield_{band}_pct = {100 * good / len(draws):.2f}")
    return lines + cpu_lines()


def sweep_checked(setting):
    try:
        return sweep(setting)
    except (model.ModelError, WaveformError) as error:
        raise SimulationError(str(error)) from None


if __name__ == "__main__":
    # KLU in place of ngspice's own sparse solver, for the whole-oscillator runs only, compared at
    # every corner on the simulation settings page
    sys.exit(run_bench("model", sweep_checked, "klu"))

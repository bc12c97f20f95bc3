"""Trim writes timed by the oscillator's own clk, and the periods that they leave clean.

A stepped run writes each code at a clk edge, drops the half period in which the write lands and
measures the whole period that follows, between the next edge and the one after it of the same
sense. The next code is written at that closing edge. A code thus costs one and a half periods,
where writes at fixed times had to leave room for two whole periods at the slowest corner. The
writes come from an XSPICE state machine clocked by both edges of clk, and the run stops once
the last code is measured.
"""

from .measure import WaveformError, falling_edges, rising_edges

# pre-enable write of the first code: its bits, then trim_we up, then down, each on a kick
KICKS = (150e-9, 170e-9, 210e-9)
KICK_WIDTH = 5e-9
# a write follows its clk edge by the bridges' and the state machine's delays, about 1.5 ns
WRITE_LAG = 5e-9
# rising edges of clk counted after the gate opens: the first code is measured between the
# third and the fourth
SETTLE_RISES = 3

# state machine outputs, in this order
OUTPUTS = ["trim4", "trim3", "trim2", "trim1", "trim0", "trim_we", "stepper_done"]


def _outputs(code, write, done=False):
    bits = [code >> bit & 1 for bit in (4, 3, 2, 1, 0)]
    return " ".join(f"{value}s" for value in bits + [int(write), int(done)])


def state_table(codes):
    """The d_state file. Its inputs are clk and the gate, sampled at each edge of clk and at each kick."""
    codes = list(codes)

    # the logic drops events at time zero, so the first code's bits are set on the first kick
    plan = [("reset", _outputs(0, False)), ("bits", _outputs(codes[0], False)),
            ("we", _outputs(codes[0], True)), ("wait", _outputs(codes[0], False))]
    plan += [(f"rises{seen}", _outputs(codes[0], False)) for seen in range(SETTLE_RISES + 1)]
    for index, code in enumerate(codes[1:], start=1):
        following = codes[index + 1] if index + 1 < len(codes) else code
        plan += [(f"write{index}", _outputs(code, True)), (f"hold{index}", _outputs(code, False)),
                 (f"next{index}", _outputs(following, False))]
    plan.append(("done", _outputs(codes[-1], False, True)))
    number = {name: position for position, (name, _) in enumerate(plan)}

    lines = ["* trim stepper: outputs trim4 to trim0, trim_we and done; inputs clk and gate"]
    for position, (name, outputs) in enumerate(plan):
        following = number[plan[position + 1][0]] if name != "done" else position
        if name == "wait":
            # counting starts at the first edge after the gate opens, and a rising one counts
            moves = {(0, 0): position, (1, 0): position, (0, 1): number["rises0"], (1, 1): number["rises1"]}
        elif name.startswith("rises"):
            seen = int(name[len("rises"):])
            ahead = number[f"rises{seen + 1}"] if seen < SETTLE_RISES else following
            moves = {(0, 0): position, (0, 1): position, (1, 0): ahead, (1, 1): ahead}
        else:
            moves = {(clk, gate): following for clk in (0, 1) for gate in (0, 1)}
        pad = " " * len(f"{position} {outputs} ")
        for order, ((clk, gate), target) in enumerate(sorted(moves.items())):
            lines.append(f"{f'{position} {outputs} ' if order == 0 else pad}{clk} {gate} -> {target}")
    return "\n".join(lines) + "\n"


def cards(table_name, vdd, gate_at):
    """Netlist cards of the state machine, its clock and its outputs on the trim pins."""
    kicks = ["0 0"]
    for moment in KICKS:
        kicks += [f"{moment:.6g} 0", f"{moment + 1e-10:.6g} {vdd:g}", f"{moment + KICK_WIDTH:.6g} {vdd:g}",
                  f"{moment + KICK_WIDTH + 1e-10:.6g} 0"]
    return [
        f"vstep_kick step_kick 0 pwl({' '.join(kicks)})",
        f"vstep_gate step_gate 0 pwl(0 0 {gate_at:.6g} 0 {gate_at + 1e-10:.6g} {vdd:g})",
        "astep_in [clk step_kick step_gate] [dstep_clk dstep_kick dstep_gate] step_in",
        f".model step_in adc_bridge(in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=0.1n fall_delay=0.1n)",
        "astep_late dstep_clk dstep_late step_late",
        ".model step_late d_buffer(rise_delay=1n fall_delay=1n)",
        "astep_edge [dstep_clk dstep_late] dstep_edge step_edge",
        ".model step_edge d_xor(rise_delay=0.1n fall_delay=0.1n)",
        "astep_tick [dstep_edge dstep_kick] dstep_tick step_tick",
        ".model step_tick d_or(rise_delay=0.1n fall_delay=0.1n)",
        "astep_low step_low step_low",
        ".model step_low d_pulldown",
        f"astep [dstep_clk dstep_gate] dstep_tick step_low [{' '.join('dstep_' + name for name in OUTPUTS)}] step_machine",
        f'.model step_machine d_state(clk_delay=0.2n reset_delay=0.2n state_file="{table_name}" reset_state=0)',
        f"astep_out [{' '.join('dstep_' + name for name in OUTPUTS)}] [{' '.join(OUTPUTS)}] step_out",
        f".model step_out dac_bridge(out_low=0 out_high={vdd:g} out_undef={vdd / 2:g} t_rise=0.3n t_fall=0.3n)",
    ]


def periods(time, clk, trim_we, vdd, codes, gate_at):
    """{code: frequency} of a stepped run, after checking that every write came where it belongs."""
    codes = list(codes)
    level = vdd / 2
    rises = [edge for edge in rising_edges(time, clk, level) if edge > gate_at]
    edges = sorted(rises + [edge for edge in falling_edges(time, clk, level) if edge > gate_at])
    writes = [moment for moment in rising_edges(time, trim_we, level) if moment > gate_at]
    if len(rises) < SETTLE_RISES + 1:
        raise WaveformError(f"{len(rises)} rising edges of clk after {gate_at:.4g} s, and {SETTLE_RISES + 1} are needed")
    found = {codes[0]: 1 / (rises[SETTLE_RISES] - rises[SETTLE_RISES - 1])}
    closing = rises[SETTLE_RISES]
    if len(writes) != len(codes) - 1:
        raise WaveformError(f"{len(writes)} trim writes after {gate_at:.4g} s, where {len(codes) - 1} are expected")
    for code, moment in zip(codes[1:], writes):
        if not 0 < moment - closing < WRITE_LAG:
            raise WaveformError(f"the write of code {code} at {moment:.6g} s does not follow the clk edge at {closing:.6g} s")
        after = [edge for edge in edges if edge > moment][:3]
        if len(after) < 3:
            raise WaveformError(f"code {code}: {len(after)} clk edges after its write, and 3 are needed")
        found[code] = 1 / (after[2] - after[0])
        closing = after[2]
    return found

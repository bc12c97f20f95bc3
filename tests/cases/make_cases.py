#!/usr/bin/env python3
"""Writes the waveform cases in this folder, in the form that ngspice's wrdata gives with wr_vecnames."""

from pathlib import Path

HERE = Path(__file__).resolve().parent
EDGE = 2e-9
STEP = 1e-9


def square(period, duty, cycles, start_high=False, vdd=1.8):
    """Trapezoid clock sampled every nanosecond: (time, level) rows."""
    rows, time, stop = [], 0.0, period * cycles
    while time <= stop + 1e-15:
        rows.append((time, _level(time % period, period, duty, start_high) * vdd))
        time += STEP
    return rows


def _level(phase, period, duty, start_high):
    """Low, then a rising edge, high for duty * period, then a falling edge; a start_high wave begins high."""
    rise_at = period * (1 - duty / 2) if start_high else period * (1 - duty) / 2
    position = (phase - rise_at) % period
    if position < EDGE:
        return position / EDGE
    if position < duty * period:
        return 1.0
    if position < duty * period + EDGE:
        return 1 - (position - duty * period) / EDGE
    return 0.0


def write(name, rows, columns=("time", "v(clk)")):
    lines = [" ".join(columns)] + [f"{time:.9e} {level:.6e}" for time, level in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")
    return lines


def main():
    write("square_1mhz.txt", square(1e-6, 0.5, 6))
    write("swapped_edges_30pct.txt", square(1e-6, 0.3, 6, start_high=True))

    # three periods of 1.00 us, then three of 1.05 us
    rows, offset = [], 0.0
    for period in (1e-6, 1e-6, 1e-6, 1.05e-6, 1.05e-6, 1.05e-6):
        rows += [(offset + time, level) for time, level in square(period, 0.5, 1) if time < period]
        offset += period
    write("unequal_periods.txt", rows)

    # 1 us periods with one 40 ns high pulse, early in one file and late in the other
    for name, short_at in (("short_pulse_first.txt", 1), ("short_pulse_last.txt", 4)):
        rows, offset = [], 0.0
        for index in range(6):
            duty = 0.04 if index == short_at else 0.5
            rows += [(offset + time, level) for time, level in square(1e-6, duty, 1) if time < 1e-6]
            offset += 1e-6
        write(name, rows)

    lines = write("truncated.txt", square(1e-6, 0.5, 4))
    text = "\n".join(lines[: len(lines) // 2]) + "\n" + lines[len(lines) // 2].split()[0] + "\n"
    (HERE / "truncated.txt").write_text(text)

    lines = write("garbled.txt", square(1e-6, 0.5, 4))
    lines[100] = "1.000000000e-07 Note: timestep too small, trying again"
    (HERE / "garbled.txt").write_text("\n".join(lines) + "\n")

    # trim tables, code and frequency: 1.41% steps with the best code 29 for 1.2 MHz, the same
    # values with the codes reversed, and a table with its last code missing
    table = [1.2e6 * 1.0141 ** (code - 29) * 1.002 for code in range(32)]
    write_codes("trim_best_29.txt", enumerate(table))
    write_codes("trim_best_2_falling.txt", enumerate(reversed(table)))
    write_codes("trim_code_missing.txt", list(enumerate(table))[:31])


def write_codes(name, rows):
    (HERE / name).write_text("".join(f"{code} {frequency:.6f}\n" for code, frequency in rows))


if __name__ == "__main__":
    main()

"""Writes small raw files in ngspice's layout for the tests."""

import numpy as np


def header(names, points, flags="real"):
    lines = ["Title: test waveform", "Date: none", "Plotname: Transient Analysis",
             f"Flags: {flags}", f"No. Variables: {len(names)}", f"No. Points: {points}",
             "Variables:"]
    kinds = ["time"] + ["voltage"] * (len(names) - 1)
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(zip(names, kinds))]
    return "\n".join(lines) + "\n"


def binary(names, columns):
    data = np.column_stack(columns).astype(np.float64)
    return header(names, len(data)).encode() + b"Binary:\n" + data.tobytes()


def ascii(names, columns):
    data = np.column_stack(columns)
    rows = []
    for index, row in enumerate(data):
        rows.append(f"{index}\t{row[0]:.12e}")
        rows += [f"\t{value:.12e}" for value in row[1:]]
    return (header(names, len(data)) + "Values:\n" + "\n".join(rows) + "\n").encode()


def clock(period, duty, vdd, cycles, edge=0.3e-9, step=0.05e-9, delay=5e-9):
    """A trapezoid clock with known period and duty (mid-rail to mid-rail)."""
    time = np.arange(0.0, delay + cycles * period, step)
    phase = np.mod(time - delay, period)
    high = duty * period
    value = np.clip(np.minimum((phase + edge / 2) / edge, (high + edge / 2 - phase) / edge), 0, 1)
    value[time < delay - edge / 2] = 0.0
    return time, vdd * value


def good_ascii():
    time, clk = clock(62.5e-9, 0.4, 1.2, 3, step=0.5e-9)
    return ascii(["time", "v(clk)"], [time, clk])


def truncated_binary():
    time, clk = clock(62.5e-9, 0.4, 1.2, 3, step=0.5e-9)
    whole = binary(["time", "v(clk)"], [time, clk])
    return whole[:len(whole) - 100]


def truncated_ascii():
    text = good_ascii().decode().splitlines()
    return ("\n".join(text[:len(text) - 7]) + "\n").encode()


def garbled_value():
    text = good_ascii().decode().splitlines()
    text[len(text) // 2] = "\t1.2e-0x"
    return ("\n".join(text) + "\n").encode()


def garbled_header():
    return good_ascii().replace(b"No. Points:", b"No. Pionts:")

#!/usr/bin/env python3
import argparse
import re
import sys
from decimal import Decimal, InvalidOperation
from pathlib import Path

import numpy as np

# the record is held on a 1 ns and 1 nA grid, so every edge is exactly 1 us in the deck as well
SEED = 1
DURATION_NS = 100_000
LOW_NA = 300_000
HIGH_NA = 3_000_000
EDGE_NS = 1_000
DWELL_NS = (1_000, 10_000)

SCALES = {"f": Decimal("1e-15"), "p": Decimal("1e-12"), "n": Decimal("1e-9"), "u": Decimal("1e-6"),
          "m": Decimal("1e-3"), "": Decimal(1)}
PAIRS_PER_LINE = 4


# record

def whole(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise ValueError(f"{what} must be a whole number, not {value!r}")
    return int(value)


def check(seed, duration_ns, low_na, high_na, edge_ns, dwell_ns):
    seed, duration_ns, low_na, high_na, edge_ns = (
        whole(value, what) for value, what in
        [(seed, "seed"), (duration_ns, "duration"), (low_na, "low level"), (high_na, "high level"), (edge_ns, "edge")])
    if len(dwell_ns) != 2:
        raise ValueError(f"dwell is a (shortest, longest) pair, not {dwell_ns!r}")
    shortest, longest = (whole(value, "dwell") for value in dwell_ns)
    if seed < 0:
        raise ValueError(f"seed {seed} is negative")
    if duration_ns <= 0:
        raise ValueError(f"duration {duration_ns} ns is not positive")
    if edge_ns <= 0:
        raise ValueError(f"edge {edge_ns} ns is not positive")
    if low_na < 0:
        raise ValueError(f"low level {low_na} nA is negative, and the sink cannot source")
    if low_na > high_na:
        raise ValueError(f"low level {low_na} nA is above the high level {high_na} nA")
    if shortest <= 0:
        raise ValueError(f"shortest dwell {shortest} ns is not positive")
    if shortest > longest:
        raise ValueError(f"shortest dwell {shortest} ns is above the longest {longest} ns")
    return seed, duration_ns, low_na, high_na, edge_ns, (shortest, longest)


def draw(seed=SEED, duration_ns=DURATION_NS, low_na=LOW_NA, high_na=HIGH_NA, edge_ns=EDGE_NS, dwell_ns=DWELL_NS):
    """Points (ns, nA) of flats and ramps, alternating, from 0 to the duration.

    No edge is started that would leave less than the shortest dwell before the end, and the
    last flat runs to the end, so it can be longer than the longest dwell.
    """
    seed, duration_ns, low_na, high_na, edge_ns, (shortest, longest) = check(
        seed, duration_ns, low_na, high_na, edge_ns, dwell_ns)
    rng = np.random.default_rng(seed)

    level = int(rng.integers(low_na, high_na, endpoint=True))
    points = [(0, level)]
    time = 0
    while True:
        dwell = int(rng.integers(shortest, longest, endpoint=True))
        if time + dwell + edge_ns + shortest > duration_ns:
            break
        time += dwell
        points.append((time, level))
        time += edge_ns
        level = int(rng.integers(low_na, high_na, endpoint=True))
        points.append((time, level))
    points.append((duration_ns, level))
    return points


def flats(points):
    """(start ns, end ns, nA) of every flat segment."""
    return [(points[index][0], points[index + 1][0], points[index][1]) for index in range(0, len(points) - 1, 2)]


def level_at(points, time_ns):
    """The current (A) of the record at times in ns, linear between points."""
    times = np.array([time for time, _ in points], dtype=float)
    levels = np.array([level for _, level in points], dtype=float) * 1e-9
    return np.interp(time_ns, times, levels)


# pwl text

def microseconds(time_ns):
    return f"{time_ns // 1000}.{time_ns % 1000:03d}u"


def milliamps(level_na):
    return f"{level_na // 1_000_000}.{level_na % 1_000_000:06d}m"


def pwl(points):
    pairs = [f"{microseconds(time)} {milliamps(level)}" for time, level in points]
    lines = ["+ " + "  ".join(pairs[start:start + PAIRS_PER_LINE]) for start in range(0, len(pairs), PAIRS_PER_LINE)]
    return "pwl(\n" + "\n".join(lines) + "\n+ )"


def source(points, name="vload", node="iset", seed=SEED):
    """An include file with the record as a voltage source, 1 V on the node for 1 A."""
    return f"* pseudo-random load, seed {seed}, written by model/load.py\n{name} {node} 0 {pwl(points)}\n"


def number(text, unit):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fpnum]?)", text.lower())
    if not match:
        raise ValueError(f"{text!r} is not a number that model/load.py writes")
    try:
        value = Decimal(match[1]) * SCALES[match[2]] / unit
    except InvalidOperation:
        raise ValueError(f"{text!r} is not a number") from None
    if value != value.to_integral_value():
        raise ValueError(f"{text!r} is off the 1 ns and 1 nA grid")
    return int(value)


def read_pwl(text):
    """Points (ns, nA) of the first pwl() in a deck or include file."""
    joined = re.sub(r"\n\s*\+", " ", text)
    match = re.search(r"pwl\s*\(([^)]*)\)", joined, re.I)
    if not match:
        raise ValueError("no pwl() in the text")
    words = match[1].split()
    if not words or len(words) % 2:
        raise ValueError(f"a pwl needs time and value pairs, not {len(words)} words")
    return [(number(words[index], SCALES["n"]), number(words[index + 1], SCALES["n"]))
            for index in range(0, len(words), 2)]


# command line

def scaled(text, scale, what):
    try:
        value = Decimal(text) * scale
    except InvalidOperation:
        raise ValueError(f"{what} {text!r} is not a number") from None
    if value != value.to_integral_value():
        raise ValueError(f"{what} {text} is off the 1 ns and 1 nA grid")
    return int(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="pseudo-random receiver load as an ngspice pwl source")
    parser.add_argument("output", help="include file to write, or - for standard output")
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--duration-us", default=str(DURATION_NS / 1000))
    parser.add_argument("--low-ma", default=str(LOW_NA / 1e6))
    parser.add_argument("--high-ma", default=str(HIGH_NA / 1e6))
    parser.add_argument("--edge-us", default=str(EDGE_NS / 1000))
    parser.add_argument("--dwell-us", nargs=2, default=[str(DWELL_NS[0] / 1000), str(DWELL_NS[1] / 1000)],
                        metavar=("SHORTEST", "LONGEST"))
    parser.add_argument("--name", default="vload", help="source name")
    parser.add_argument("--node", default="iset", help="node that carries the current, 1 V for 1 A")
    args = parser.parse_args(argv)

    try:
        points = draw(args.seed, scaled(args.duration_us, 1000, "duration"), scaled(args.low_ma, 10**6, "low level"),
                      scaled(args.high_ma, 10**6, "high level"), scaled(args.edge_us, 1000, "edge"),
                      tuple(scaled(value, 1000, "dwell") for value in args.dwell_us))
    except ValueError as error:
        print(f"load: {error}", file=sys.stderr)
        return 2

    text = source(points, args.name, args.node, args.seed)
    if args.output == "-":
        sys.stdout.write(text)
    else:
        Path(args.output).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())

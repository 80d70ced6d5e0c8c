#!/usr/bin/env python3
import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "logic" / "qr_ctrl_tb.sv"
FIGURES = ("failures", "unknowns", "frames")
LINE = re.compile(r"^(failures|unknowns|frames)\s*=\s*(.*?)\s*$")

# a hung simulation must fail, not wait for ever; the bench takes about a second
TIMEOUT_S = 300


def fail(message):
    print(f"ctrl: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        fail(f"time-out after {TIMEOUT_S} s: {' '.join(command)}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        fail(f"exit {result.returncode}: {' '.join(command)}")
    return result.stdout


def parse(output):
    figures = {}
    for line in output.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            fail(f"unparsable line: {line}")
        if name in figures:
            fail(f"{name} printed twice")
        figures[name] = int(value)
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        fail(f"the bench printed no {', '.join(missing)}")
    if figures["frames"] == 0:
        fail("the bench ran no frames")
    return figures


def main():
    parser = argparse.ArgumentParser(description="Run the control register's Icarus testbench.")
    parser.add_argument("design", nargs="?", default=str(ROOT / "logic" / "qr_ctrl.sv"))
    parser.add_argument("--build", default=str(ROOT / "build" / "logic"))
    args = parser.parse_args()

    design = Path(args.design).resolve()
    if not design.is_file():
        fail(f"no design file {design}")
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on the PATH")

    build = Path(args.build)
    build.mkdir(parents=True, exist_ok=True)
    image = build / "qr_ctrl_tb.vvp"
    image.unlink(missing_ok=True)

    run(["iverilog", "-g2012", "-o", str(image), str(design), str(BENCH)], build / "compile.log")
    output = run(["vvp", "-n", str(image)], build / "sim.log")

    # only the figures go to stdout
    for line in output.splitlines():
        if not LINE.match(line):
            print(line, file=sys.stderr)
    figures = parse(output)
    for name in FIGURES:
        print(f"{name} = {figures[name]}")


if __name__ == "__main__":
    main()

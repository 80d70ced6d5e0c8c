#!/usr/bin/env python3
import sys
from pathlib import Path

import numpy as np

TESTS = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(TESTS), str(TESTS.parent / "design")]

import gmid  # noqa: E402
from conftest import EKV, LENGTHS, ekv  # noqa: E402

# 0 to 1.5 V in 10 mV steps at every length
STEPS = 151
STEP_V = 0.01


def curves():
    vgs = np.arange(STEPS) * STEP_V
    return {l_um: {name: np.broadcast_to(value, vgs.shape) for name, value in ekv(l_um, vgs).items()}
            for l_um in LENGTHS}


def write(folder=EKV):
    path = gmid.table_path("nmos", "tt", folder)
    gmid.write_table(path, curves())
    return path


if __name__ == "__main__":
    print(write())

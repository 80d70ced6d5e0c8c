import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))

CASES = ROOT / "tests" / "cases"

# the case table: an EKV-style curve that is exponential in weak inversion
# (gm/ID = 1/(n UT) = 25 /V) and square-law in strong inversion (2/(Vgs - Vt))
EKV = CASES / "gmid_ekv"
N_UT = 0.04
VA_PER_UM = 10.0
LENGTHS = (1.0, 2.0, 4.0)


def threshold(l_um):
    return 0.45 + 0.03 * math.log(l_um)


def specific_current(l_um):
    return 2e-7 / l_um


def ekv(l_um, vgs):
    x = (vgs - threshold(l_um)) / (2 * N_UT)
    f = np.logaddexp(0, x)
    sigmoid = 1 / (1 + np.exp(-x))
    id_per_w = specific_current(l_um) * f ** 2
    gm_id = sigmoid / (N_UT * f)
    cgg_per_w = 2e-15 * l_um
    return {"vgs": vgs, "id_per_w": id_per_w, "gm_id": gm_id, "gm_gds": gm_id * VA_PER_UM * l_um,
            "cgg_per_w": cgg_per_w, "ft_hz": gm_id * id_per_w / (2 * math.pi * cgg_per_w)}


def vgs_at(l_um, gm_id):
    low, high = -1.0, 3.0
    for _ in range(100):
        middle = (low + high) / 2
        if ekv(l_um, middle)["gm_id"] > gm_id:
            low = middle
        else:
            high = middle
    return (low + high) / 2

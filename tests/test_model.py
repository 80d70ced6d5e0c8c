import re
import subprocess

import pytest

from conftest import ROOT

DECK = """\
* quietrail model with its default card
vdd vdd 0 1.8 ac 1
vref vr 0 1.0
rsrc vr vref 10k
nreg vdd 0 vref out qr_model
bload out 0 i=3m*tanh(v(out)/0.1)
cl out 0 100p
.model qr_model quietrail {card}
.nodeset v(out)=1.2

.control
pre_osdi {osdi}
op
let vop = v(out)
let idd = -i(vdd)
echo "vout = $&vop"
echo "idd = $&idd"
ac lin 1 100k 100k
let rej = -db(v(out))
echo "rej = $&rej"
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    target = tmp_path_factory.mktemp("model") / "quietrail.osdi"
    subprocess.run(["openvaf", str(ROOT / "model" / "quietrail.va"), "-o", str(target)], check=True,
                   capture_output=True)
    return target


def simulate(folder, osdi, card=""):
    deck = folder / "model.sp"
    deck.write_text(DECK.format(osdi=osdi, card=card))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "unrecognized parameter" not in done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", done.stdout)}


def test_output_is_the_reference_times_the_divider(tmp_path, osdi):
    # a first-stage gain of 1.8e5 leaves 10 uV of error at the gate's rest point
    found = simulate(tmp_path, osdi, "vos=0 go1=1n")
    assert found["vout"] == pytest.approx(1.2, abs=1e-3)


def test_offset_reaches_the_output_times_the_gain(tmp_path, osdi):
    found = simulate(tmp_path, osdi, "vos=5m go1=1n")
    assert found["vout"] - 1.2 == pytest.approx(6e-3, rel=0.05)


def test_supply_current(tmp_path, osdi):
    # load, divider at 1.2 V over 8.34 kOhm, and the core's own current
    found = simulate(tmp_path, osdi, "vos=0 iq_core=30u")
    assert found["idd"] == pytest.approx(3e-3 + 1.2 / 8.34e3 + 30e-6, rel=0.01)


def test_rejection_falls_with_gm1(tmp_path, osdi):
    # the loop gain at 100 khz is gm1 / (2 pi f cc) over the divider's 1.2, so half gm1 costs 6 db
    full = simulate(tmp_path, osdi, "vos=0")["rej"]
    half = simulate(tmp_path, osdi, "vos=0 gm1=90u")["rej"]
    assert 20 < full < 40
    assert full - half == pytest.approx(6.0, abs=1.0)

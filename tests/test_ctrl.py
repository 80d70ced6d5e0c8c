import os
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "logic"))
import ctrl  # noqa: E402

SCRIPT = ROOT / "logic" / "ctrl.py"
DESIGN = ROOT / "logic" / "qr_ctrl.sv"


def run(tmp_path, *args, env=None):
    command = [sys.executable, str(SCRIPT), *args, "--build", str(tmp_path / "build")]
    return subprocess.run(command, capture_output=True, text=True, env=env, timeout=120)


def test_register_passes(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert figures["failures"] == "0"
    assert figures["unknowns"] == "0"
    assert int(figures["frames"]) >= 2000


def test_compile_error_gives_no_figures(tmp_path):
    broken = tmp_path / "qr_ctrl.sv"
    broken.write_text(DESIGN.read_text().replace("endmodule", ""))
    result = run(tmp_path, str(broken))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_simulator_gives_no_figures(tmp_path):
    result = run(tmp_path, env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "is not on the PATH" in result.stderr
    assert "=" not in result.stdout


@pytest.mark.parametrize("output", [
    "failures = 0\nunknowns = 0\nframes = 0\n",
    "failures = 0\nframes = 12\n",
    "failures = 0\nunknowns = x\nframes = 12\n",
    "failures = 0\nunknowns = 0\nunknowns = 0\nframes = 12\n",
])
def test_bad_bench_output_raises(output):
    with pytest.raises(SystemExit):
        ctrl.parse(output)


def test_bench_output_is_read():
    assert ctrl.parse("failures = 3\nunknowns = 1\nframes = 40\n") == {"failures": 3, "unknowns": 1, "frames": 40}

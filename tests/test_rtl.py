"""Control logic checks in Icarus and Yosys."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RTL = sorted((ROOT / "rtl").glob("*.sv"))
BENCH = ROOT / "tests" / "rtl" / "test_latency.sv"


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} not found on PATH")
    return path


def run(command, **options):
    print("running:", " ".join(str(part) for part in command), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, **options)
    print(result.stdout)
    print(result.stderr)
    return result


def test_sources_present():
    names = {path.stem for path in RTL}
    expected = {"pll_ctrl", "tdc_decode", "loop_filter", "registers", "band_search", "gain_cal",
                "lock_detect", "mode_ctrl", "sequencer", "ref_watchdog"}
    assert expected <= names, f"missing RTL: {sorted(expected - names)}"


def test_every_file_has_timescale():
    # d_cosim runs the Icarus image, which needs a timescale in every module
    missing = [path.name for path in RTL if "`timescale" not in path.read_text()]
    assert not missing, f"no timescale in {missing}"


def test_cosim_image_builds(tmp_path):
    result = run([tool("iverilog"), "-g2012", "-o", str(tmp_path / "pll_ctrl"), *map(str, RTL)])
    assert result.returncode == 0, "iverilog failed on the RTL"
    assert (tmp_path / "pll_ctrl").exists()


def test_latency_bench(tmp_path):
    image = tmp_path / "test_latency"
    result = run([tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), *map(str, RTL)])
    assert result.returncode == 0, "iverilog failed on the latency bench"

    result = run([tool("vvp"), "-n", str(image)], cwd=tmp_path, timeout=300)
    summary = re.search(r"^latency: (\d+) passed, (\d+) failed$", result.stdout, re.MULTILINE)
    assert summary, "latency bench printed no summary"
    passed, failed = map(int, summary.groups())
    assert result.returncode == 0, "latency bench exited with an error"
    assert failed == 0, f"{failed} latency checks failed"
    assert passed > 0, "latency bench ran no checks"


def test_yosys_synthesis(tmp_path):
    script = (f"read_slang {' '.join(map(str, RTL))} --top pll_ctrl; "
              "synth -top pll_ctrl; check -assert; stat")
    environment = dict(os.environ, TMPDIR="/tmp")
    result = run([tool("yosys"), "-p", script], cwd=tmp_path, env=environment, timeout=600)
    assert result.returncode == 0, "yosys failed on the RTL"
    cells = re.findall(r"^\s+(\d+) cells$", result.stdout, re.MULTILINE)
    assert cells and int(cells[-1]) > 0, "yosys reported no cells"

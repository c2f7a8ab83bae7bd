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


WATCHDOG_BENCH = ROOT / "tests" / "cases" / "watchdog_bench.sv"
COUNT3_NS = 25.0


@pytest.fixture(scope="module")
def watchdog_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("watchdog") / "watchdog_bench"
    result = run([tool("iverilog"), "-g2012", "-Wall", "-o", str(image), str(WATCHDOG_BENCH),
                  str(ROOT / "rtl" / "ref_watchdog.sv")])
    assert result.returncode == 0, "iverilog failed on the watchdog bench"
    assert not result.stderr.strip(), "iverilog warned on the watchdog bench"
    return image


def watchdog(image, ref_ns, stop_at=0.0, stop_ns=0.0):
    """Verdicts of the watchdog for a reference of ref_ns against count[3] of 25 ns"""
    result = run([tool("vvp"), "-n", str(image), f"+ref_period={ref_ns}", f"+count_period={COUNT3_NS}",
                  f"+stop_at={stop_at}", f"+stop_length={stop_ns}"], timeout=60)
    assert result.returncode == 0, "watchdog bench exited with an error"
    line = re.search(r"^watchdog: (.*)$", result.stdout, re.MULTILINE)
    assert line, "watchdog bench printed no result"
    fields = line.group(1).split()
    figures = {name: float(value) for name, value in zip(fields[::2], fields[1::2])}
    assert figures["refs"] > 10, "watchdog bench saw too few references"
    return figures


@pytest.mark.parametrize("ratio, fast, gaps", [
    (1.0, False, False),
    (3.0, False, False),
    (4.5, True, False),
    (6.0, True, False),
    (10.0, False, True),
])
def test_watchdog_gives_one_verdict(watchdog_image, ratio, fast, gaps):
    # A ring 4 to 7 times the reference reads too fast, from 8 times on every reference is a gap
    figures = watchdog(watchdog_image, ratio * COUNT3_NS)
    print(f"ratio {ratio}: {figures}")
    refs = figures["refs"]
    assert (figures["fast_refs"] > refs / 2) == fast
    assert (figures["fast_refs"] == 0) == (not fast)
    assert (figures["gap_pulses"] > refs / 2) == gaps
    assert (figures["gap_pulses"] == 0) == (not gaps)


def test_watchdog_stop_gives_one_gap(watchdog_image):
    # Eight count[3] periods with no edge, counted from the edge that saw the last reference
    figures = watchdog(watchdog_image, COUNT3_NS, stop_at=2513.5, stop_ns=1000.0)
    print(figures)
    assert figures["gap_pulses"] == 1
    assert figures["fast_refs"] == 0
    assert 175.0 < figures["missing_after_ns"] <= 225.0
    assert 8 <= figures["lost_refs"] <= 12


def test_watchdog_short_stop_is_neither(watchdog_image):
    # Four missing references give one long interval, which alone is not too fast
    figures = watchdog(watchdog_image, COUNT3_NS, stop_at=2513.5, stop_ns=100.0)
    print(figures)
    assert figures["gap_pulses"] == 0
    assert figures["fast_refs"] == 0
    assert figures["missing_after_ns"] < 0

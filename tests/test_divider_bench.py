# Divider bench: deck preparation and the reading of its RESULT lines

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import divider  # noqa: E402
import simulation  # noqa: E402

ENV = {"SIGNOFF_HEADER": "/run/header.spice", "SIGNOFF_NETLIST": "/run/cells.spice"}


def test_deck_takes_the_corner_and_the_leaf_netlists(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    text = divider.deck_text(ENV)
    includes = [line for line in text.splitlines() if line.startswith(".include")]
    assert includes[:2] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("build/" in line for line in includes)
    assert ".include /kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice" in includes
    assert f".include {ROOT / 'spice/div16.spice'}" in includes


def test_results_read_names_and_values():
    log = ("noise line\n"
           "RESULT bad_sequence 0 bad_sample_1p1ns 2 bad_align 0\n"
           "RESULT settle_low_s 8.862e-10 after count 47\n"
           "RESULT max_clock_mhz 2299\n")
    values = divider.results(log)
    assert values["bad_sample_1p1ns"] == 2
    assert values["settle_low_s"] == pytest.approx(0.8862e-9)
    assert values["count"] == 47
    assert values["max_clock_mhz"] == 2299


def test_a_deck_that_is_not_the_divider_bench_fails(monkeypatch, tmp_path):
    deck = tmp_path / "other.sp"
    deck.write_text("title\n.include somewhere.spice\n.end\n")
    monkeypatch.setattr(divider, "DECK", deck)
    with pytest.raises(simulation.BenchError):
        divider.deck_text(ENV)


def run_main_on_log(monkeypatch, tmp_path, log):
    """Run the bench with ngspice replaced by a writer of the given log"""
    class Done:
        returncode = 0

    def fake_ngspice(command, cwd, stdout, stderr):
        stdout.write(log)
        return Done()

    for name, value in dict(ENV, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER="tt", SIGNOFF_VDD="1.8").items():
        monkeypatch.setenv(name, value)
    monkeypatch.setenv("PDK_ROOT", "/kit")
    monkeypatch.setattr(divider.subprocess, "run", fake_ngspice)
    divider.main()


FULL_LOG = ("RESULT first_counted_edge 7 wraps 1\n"
            "RESULT bad_sequence 0 bad_sample_1p1ns 0 bad_align 1\n"
            "RESULT settle_low_s 6.79e-10 after count 15\n"
            "RESULT settle_high_s 9.9e-10 after count 31\n"
            "RESULT max_clock_mhz 3003\n")


def test_figures_of_a_whole_log(monkeypatch, tmp_path, capsys):
    run_main_on_log(monkeypatch, tmp_path, FULL_LOG)
    printed = simulation.figures(capsys.readouterr().out)
    assert printed["count_settle_ns"] == pytest.approx(0.99)
    assert printed["count_errors"] == 1
    assert printed["count_max_mhz"] == 3003


@pytest.mark.parametrize("log", [
    "",
    FULL_LOG.replace("RESULT max_clock_mhz 3003\n", ""),
    FULL_LOG.replace("wraps 1", "wraps 0"),
    FULL_LOG + "Error: measure settle failed\n",
])
def test_an_incomplete_or_failed_run_fails(monkeypatch, tmp_path, log):
    with pytest.raises(simulation.BenchError):
        run_main_on_log(monkeypatch, tmp_path, log)

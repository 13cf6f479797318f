"""Calibration loop plumbing tests"""

import shutil
import subprocess
from pathlib import Path

import pytest

import analytic  # noqa: F401  (puts the working tree on the path)
from juleq import loop, ngspice

STANDIN = Path(__file__).resolve().parent / "cases" / "tuner_standin.sv"
PERIOD = 1 / loop.REFERENCE

# stand-in tuner's defaults
SETTLE = 20
WINDOW = 52
MASTER_FCODE = 37
MASTER_QCODE = 45


@pytest.fixture(scope="module")
def master_library(tmp_path_factory):
    """The master compiled into a start-up folder of its own, so that the tests need no make model."""
    for tool in ("iverilog", "openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("loop_osdi")
    target = folder / "master.osdi"
    print("compiling master.va")
    done = subprocess.run(["openvaf", str(loop.MASTER_SOURCE), "-o", str(target)], capture_output=True, text=True)
    assert done.returncode == 0 and target.exists(), f"openvaf failed on master.va: {done.stderr}"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nosdi {target}\n")
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("SPICE_USERINIT_DIR", str(folder))
        yield folder


def standin(folder, **options):
    options = {"tuner": STANDIN, "timeout": 5e-6, "log": print} | options
    return loop.run(folder, **options)


def expected_count(window=WINDOW):
    frequency = loop.master_frequency(loop.master_parameters(), MASTER_FCODE, MASTER_QCODE)
    return frequency / loop.DIVIDE * window * PERIOD


# Sizing

def test_target_is_the_full_window_count():
    # 312 reference cycles at 26 MHz count 1.5 osc_div edges for every MHz of the master
    assert loop.FULL_WINDOW == 312
    assert loop.target_count(850e6) == 1275
    assert loop.target_count(825e6) == 1238


def test_master_parameters_span_the_range_and_threshold():
    card = loop.master_parameters(threshold=26)
    assert loop.master_frequency(card, 0, 0) == pytest.approx(920e6, rel=1e-9)
    assert loop.master_frequency(card, 63, 0) == pytest.approx(770e6, rel=1e-9)
    assert loop.master_frequency(card, 32, 40) < loop.master_frequency(card, 32, 0)

    # net conductance at fcode 32 changes sign between Q codes 25 and 26
    def net(qcode):
        g = card["g0"] + card["gf5"]
        return g + sum(card[f"gq{bit}"] for bit in range(6) if (qcode >> bit) & 1)

    assert net(25) > 0 > net(26)
    assert card["goff"] > 0


# Deck checks before any run

@pytest.mark.parametrize("actions", [[], [("reset", 1e-6)], [("start", 0.2e-6)], [("start", 1e-6), ("track", 1.1e-6)]])
def test_bad_actions_are_refused(actions):
    with pytest.raises(ValueError):
        loop.check_actions(actions)


def test_broken_tuner_fails_to_compile(tmp_path):
    source = tmp_path / "broken.sv"
    source.write_text("module tuner(input logic ref_clk);\n  assign = ;\nendmodule\n")
    with pytest.raises(ngspice.SimulationError, match="iverilog failed"):
        loop.compile_tuner(tmp_path, 1700, source=source)


# Runs with the stand-in tuner

def test_standin_counts_the_master(master_library, tmp_path):
    result = standin(tmp_path)
    count = result.fcode * 64 + result.qcode
    cycles = result.time_us * 1e-6 / PERIOD
    print(f"count {count} against {expected_count():.2f}, done {cycles:.2f} cycles after start")
    assert (result.master_fcode, result.master_qcode) == (MASTER_FCODE, MASTER_QCODE)
    assert result.error == 2 and result.done
    assert abs(count - expected_count()) <= 1
    assert SETTLE + WINDOW <= cycles <= SETTLE + WINDOW + 4
    assert len(result.trials) == 1 and result.trials[0].master_fcode == MASTER_FCODE
    assert result.cpu_s > 0


def test_timing_override_reaches_the_tuner(master_library, tmp_path):
    result = standin(tmp_path, timing={"WINDOW": WINDOW // 2})
    count = result.fcode * 64 + result.qcode
    print(f"count {count} against {expected_count(WINDOW // 2):.2f} with a window of {WINDOW // 2} cycles")
    assert abs(count - expected_count(WINDOW // 2)) <= 1


def test_manual_passes_the_pins(master_library, tmp_path):
    result = standin(tmp_path, manual=True, fcode_pin=21, qcode_pin=42)
    print(f"manual: fcode {result.fcode} qcode {result.qcode}")
    assert (result.fcode, result.qcode) == (21, 42)


def test_each_action_is_timed(master_library, tmp_path):
    result = standin(tmp_path, actions=[("start", 0.5e-6), ("start", 4e-6)])
    print(f"searches {', '.join(f'{time:.3f}' for time in result.searches_us)} us")
    assert len(result.searches_us) == 2 and len(result.trials) == 2
    assert result.searches_us[0] == pytest.approx(result.searches_us[1], abs=2 * PERIOD * 1e6)


def test_handover_counts_the_second_master(master_library, tmp_path):
    # the second card's range starts 40 MHz lower, so its count is about 60 edges fewer
    later = loop.master_parameters(top=880e6, bottom=730e6)
    result = standin(tmp_path, actions=[("start", 0.5e-6), ("start", 4e-6)], later=(3e-6, later))
    count = result.fcode * 64 + result.qcode
    expected = loop.master_frequency(later, MASTER_FCODE, MASTER_QCODE) / loop.DIVIDE * WINDOW * PERIOD
    print(f"count after the handover {count} against {expected:.2f} (first master {expected_count():.2f})")
    assert abs(count - expected) <= 1


def test_handover_outside_the_actions_is_refused(master_library, tmp_path):
    with pytest.raises(ValueError, match="handover"):
        loop.run(tmp_path, tuner=STANDIN, actions=[("start", 0.5e-6), ("start", 4e-6)],
                 later=(5e-6, loop.master_parameters()))


def test_timeout_is_a_failure(master_library, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="done never rose"):
        standin(tmp_path, timeout=1.5e-6)


def test_unknown_master_parameter_is_a_failure(master_library, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="alimit"):
        standin(tmp_path, master=loop.master_parameters() | {"alimit": 0.1})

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


# stand-in runs at the typical supply and temperature
VDD = 1.2
TEMP = 27.0


def standin(folder, vdd=VDD, temp=TEMP, **options):
    options = {"tuner": STANDIN, "timeout": 5e-6, "log": print} | options
    return loop.run(folder, vdd, temp, **options)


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


@pytest.mark.parametrize("vdd, temp", [(0.0, 27.0), (-1.2, 27.0), (float("nan"), 27.0), (1.2, -300.0),
                                       (1.2, float("inf"))])
def test_bad_supply_or_temperature_is_refused(tmp_path, vdd, temp):
    with pytest.raises(ValueError):
        loop.setup_for(tmp_path, vdd, temp)


def test_setup_takes_any_supply_and_temperature(tmp_path):
    # a crossing that the corner table does not hold
    setup = loop.setup_for(tmp_path, 1.32, -20)
    print(f"loop setup: {setup.corner}, header {setup.header!r}")
    assert (setup.vdd, setup.temp) == (1.32, -20.0)
    assert ".temp -20\n" in setup.header + "\n" and "1.32 V" in setup.corner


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
        loop.run(tmp_path, VDD, TEMP, tuner=STANDIN, actions=[("start", 0.5e-6), ("start", 4e-6)],
                 later=(5e-6, loop.master_parameters()))


def test_run_uses_the_given_supply_and_temperature(master_library, tmp_path):
    # 1.32 V and -20 C are a crossing outside the corner table
    result = standin(tmp_path, vdd=1.32, temp=-20.0)
    deck = (tmp_path / "loop.sp").read_text()
    count = result.fcode * 64 + result.qcode
    print(f"count {count} against {expected_count():.2f} at 1.32 V and -20 C")
    assert "vdd vdd 0 1.32\n" in deck and "\n.temp -20\n" in deck
    assert f"in_low={1.32 / 2}" in deck
    assert abs(count - expected_count()) <= 1


def test_standin_dwell_covers_the_search(master_library, tmp_path):
    # the stand-in runs one trial at its own codes, so all the running time is at that pair
    result = standin(tmp_path)
    dwell = result.dwells[-1]
    print(f"dwell {dwell.running} running, {dwell.quenched * 1e6:.3f} us quenched, "
          f"search {result.time_us:.3f} us")
    assert list(dwell.running) == [(MASTER_FCODE, MASTER_QCODE)]
    assert dwell.span() * 1e6 == pytest.approx(result.time_us, abs=1e-6)
    assert dwell.running[(MASTER_FCODE, MASTER_QCODE)] >= (SETTLE + WINDOW) * PERIOD


def test_timeout_is_a_failure(master_library, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="done never rose"):
        standin(tmp_path, timeout=1.5e-6)


def test_unknown_master_parameter_is_a_failure(master_library, tmp_path):
    with pytest.raises(ngspice.SimulationError, match="alimit"):
        standin(tmp_path, master=loop.master_parameters() | {"alimit": 0.1})


# Time at each master code pair

US = 1e-6


def changes_of(cal_en, fcodes, qcodes):
    """VCD changes of cal_en and the master's code bits, from (time, value) lists."""
    changes = {"cal_en": [(time, str(level)) for time, level in cal_en]}
    for prefix, words in (("mf", fcodes), ("mq", qcodes)):
        for name in loop.bus(prefix):
            changes[name] = []
        for time, word in words:
            for bit, name in zip(reversed(range(6)), loop.bus(prefix)):
                changes[name].append((time, "x" if word is None else str((word >> bit) & 1)))
    return changes


def calibration_changes():
    # running 1-4 us at 37/63, 5-7 us at 37/20 and 7-9 us at 37/21; the Q code moves once in a quench
    return changes_of(cal_en=[(0, 0), (1 * US, 1), (4 * US, 0), (5 * US, 1), (9 * US, 0)],
                      fcodes=[(0, 37)], qcodes=[(0, 63), (4.5 * US, 20), (7 * US, 21)])


def test_dwell_splits_the_search_by_code_pair():
    dwell = loop.dwell(calibration_changes(), 0.0, 10 * US)
    print(f"dwell {dwell}")
    assert set(dwell.running) == {(37, 63), (37, 20), (37, 21)}
    assert dwell.running[(37, 63)] == pytest.approx(3 * US)
    assert dwell.running[(37, 20)] == pytest.approx(2 * US)
    assert dwell.running[(37, 21)] == pytest.approx(2 * US)
    assert dwell.quenched == pytest.approx(3 * US)
    assert dwell.span() == pytest.approx(10 * US)


def test_dwell_counts_only_inside_the_search():
    dwell = loop.dwell(calibration_changes(), 2 * US, 6 * US)
    assert dwell.running == pytest.approx({(37, 63): 2 * US, (37, 20): 1 * US})
    assert dwell.quenched == pytest.approx(1 * US)


def test_dwell_ignores_unknown_codes_in_a_quench():
    changes = changes_of(cal_en=[(0, 0), (2 * US, 1)], fcodes=[(0, None), (1 * US, 12)],
                         qcodes=[(0, None), (1 * US, 5)])
    dwell = loop.dwell(changes, 0.0, 3 * US)
    assert dwell.running == pytest.approx({(12, 5): 1 * US}) and dwell.quenched == pytest.approx(2 * US)


def test_dwell_refuses_unknown_codes_while_running():
    changes = changes_of(cal_en=[(0, 1)], fcodes=[(0, None)], qcodes=[(0, 5)])
    with pytest.raises(ngspice.SimulationError, match="unknown"):
        loop.dwell(changes, 0.0, 1 * US)


def test_dwell_refuses_an_unknown_cal_en_and_an_empty_search():
    changes = changes_of(cal_en=[(0, "x")], fcodes=[(0, 1)], qcodes=[(0, 5)])
    with pytest.raises(ngspice.SimulationError, match="cal_en"):
        loop.dwell(changes, 0.0, 1 * US)
    with pytest.raises(ValueError):
        loop.dwell(calibration_changes(), 3 * US, 3 * US)


def test_calibration_power_weights_each_pair_by_its_time():
    dwell = loop.dwell(calibration_changes(), 0.0, 10 * US)
    power = {(37, 63): 5e-3, (37, 20): 3e-3, (37, 21): 4e-3}
    mean, peak = loop.calibration_power(dwell, power, quenched=1e-6)

    # (3 x 5 + 2 x 3 + 2 x 4) mW us over 10 us, and 3 us at 1 uW
    print(f"mean {mean * 1e3:.4f} mW, peak {peak * 1e3:.3f} mW")
    assert mean == pytest.approx(2.9e-3 + 0.3e-6, rel=1e-9)
    assert peak == pytest.approx(5e-3)


@pytest.mark.parametrize("order", [1, -1])
def test_calibration_peak_is_the_largest_visited(order):
    dwell = loop.dwell(calibration_changes(), 0.0, 10 * US)
    pairs = [(37, 63), (37, 20), (37, 21)]
    values = [2e-3, 6e-3, 4e-3][::order]
    power = dict(zip(pairs, values))
    peak = {pair: value + 1e-3 for pair, value in power.items()}
    _, highest = loop.calibration_power(dwell, power, peak)
    assert highest == pytest.approx(max(values) + 1e-3)


def test_calibration_power_without_a_visited_pair_fails():
    dwell = loop.dwell(calibration_changes(), 0.0, 10 * US)
    with pytest.raises(KeyError, match="37/21"):
        loop.calibration_power(dwell, {(37, 63): 5e-3, (37, 20): 3e-3})
    with pytest.raises(ValueError):
        loop.calibration_power(loop.Dwell(running={}, quenched=0.0), {})

"""Tuner bench and master table tests"""

import math
import re
import shutil
import subprocess

import pytest

import analytic  # noqa: F401  (puts the working tree on the path)
from juleq import loop, tuned, tuner_bench, tuner_tables


def made_up_card(**changes):
    """The loop's plausible master without its coil pull, at 27 C, so that Q codes leave the frequency alone."""
    card = loop.master_parameters(pull=0.0) | {"temp": 27.0}
    del card["alim"]
    return card | changes


# Summary lines

def test_summary_reads_each_count():
    text = "tuner_tb: tt channels\nFAIL at 1.000 us: something\nchecks = 1585\nfailures = 1\n"
    assert tuner_bench.summary(text, ("checks", "failures")) == {"checks": 1585, "failures": 1}


@pytest.mark.parametrize("text", [
    "checks = 12\n",
    "checks = 12\nfailures = 0\nfailures = 0\n",
    "checks = 12\nfailures = 1e3\n",
    "checks = 12\nfailures = -1\n",
    "checks = 12\nfailures = \n",
    "checks = 12\n  failures = 0\n",
    "checks = 12\nfailures = 0 of 12\n",
])
def test_missing_or_garbled_summary_fails(text):
    with pytest.raises(tuner_bench.BenchError):
        tuner_bench.summary(text, ("checks", "failures"))


# Benches run through Icarus

def small_bench(tmp_path, body):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    source = tmp_path / "small_tb.sv"
    source.write_text("module small_tb;\n  initial begin\n" + body + "\n    $finish;\n  end\nendmodule\n")
    return source


def test_bench_counts_its_printed_failures(tmp_path):
    source = small_bench(tmp_path, '    $display("FAIL at 0.000 us: made up");\n'
                                   '    $display("checks = 2");\n    $display("failures = 1");')
    assert tuner_bench.run_bench(tmp_path, "small_tb", source, ("checks", "failures")) == {"checks": 2, "failures": 1}


def test_bench_whose_count_disagrees_with_its_lines_fails(tmp_path):
    source = small_bench(tmp_path, '    $display("FAIL at 0.000 us: made up");\n'
                                   '    $display("checks = 2");\n    $display("failures = 0");')
    with pytest.raises(tuner_bench.BenchError, match="printed 1"):
        tuner_bench.run_bench(tmp_path, "small_tb", source, ("checks", "failures"))


def test_bench_without_summary_fails(tmp_path):
    source = small_bench(tmp_path, '    $display("checks = 2");')
    with pytest.raises(tuner_bench.BenchError, match="failures"):
        tuner_bench.run_bench(tmp_path, "small_tb", source, ("checks", "failures"))


def test_bench_that_does_not_compile_fails(tmp_path):
    source = small_bench(tmp_path, "    assign = ;")
    with pytest.raises(tuner_bench.BenchError, match="iverilog failed"):
        tuner_bench.run_bench(tmp_path, "small_tb", source, ("checks", "failures"))


# Master tables

def test_rows_take_the_threshold_and_the_next_code():
    card = made_up_card()
    table = tuner_tables.rows(card)

    # the made-up card first oscillates at Q code 26 at frequency code 32, and without pull its frequency
    # follows the frequency code alone
    assert table[32][0] == 26
    assert table[0][1] == pytest.approx(920e6, rel=1e-9)
    assert table[63][1] == pytest.approx(770e6, rel=1e-9)
    assert table[63][0] > table[32][0] > table[0][0]
    assert table[20][1] == pytest.approx(loop.master_frequency(card, 20, table[20][0] + 1), rel=1e-12)


def test_rows_use_the_pull_one_code_past_threshold():
    card = made_up_card(xq0=1e-22)
    threshold = tuner_tables.rows(card)[32][0]
    x = card["x0"] + card["xf5"] + sum(card[f"xq{bit}"] for bit in range(6) if (threshold + 1) >> bit & 1)
    assert tuner_tables.rows(card)[32][1] == pytest.approx(1 / (2 * math.pi * math.sqrt(x)), rel=1e-12)


def test_dead_code_reads_64_at_q_code_63():
    card = made_up_card(g0=1.0)
    threshold, frequency = tuner_tables.rows(card)[10]
    assert threshold == 64
    assert frequency == pytest.approx(loop.master_frequency(card, 10, 63), rel=1e-12)


def test_render_says_generated_and_holds_each_row():
    text = tuner_tables.render({"tt": made_up_card(), "ff_cold": made_up_card(temp=-20.0)})
    first = text.splitlines()[0]
    assert "generated" in first and "make tuner-tables" in first
    assert "Do not edit" in text.split("\n\n")[0]
    assert "localparam int CORNERS = 2;" in text
    assert 'corner_name[1] = "ff_cold";' in text and "corner_temp[1] = -20;" in text
    assert "threshold_table[0][32] = 26;" in text
    found = re.search(r"past_table\[1\]\[0\] = (\S+);", text)
    assert float(found.group(1)) == pytest.approx(920e6, rel=1e-9)
    assert len(re.findall(r"threshold_table\[\d\]\[\d+\] = \d+;", text)) == 128


@pytest.mark.parametrize("change", [{"c": math.nan}, {"adet": 0.0}, {"gq3": math.inf}])
def test_render_refuses_a_bad_card(change):
    with pytest.raises(ValueError):
        tuner_tables.render({"tt": made_up_card(**change)})


def test_render_refuses_a_card_without_a_bit():
    card = made_up_card()
    del card["gq5"]
    with pytest.raises(ValueError, match="gq5"):
        tuner_tables.render({"tt": card})


def test_testbench_master_reads_the_tables_as_python_does(tmp_path):
    """The testbench's own arithmetic on a rendered made-up card: frequency, conductance, growth and target."""
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    card = made_up_card(xq0=1e-22, xq1=2e-22)
    (tmp_path / "tuner_tables.svh").write_text(tuner_tables.render({"tt": card}))
    top = tmp_path / "arithmetic_tb.sv"
    top.write_text("""
module arithmetic_tb;
    import tuner_master_pkg::*;
    initial begin
        load_tables();
        $display("frequency = %.12e", frequency(0, 32, 27));
        $display("above = %.12e", conductance(0, 32, 25, 0.0));
        $display("below = %.12e", conductance(0, 32, 26, 0.0));
        $display("growth = %.12e", growth_ns(0, -1e-4));
        $display("silent = %.12e", growth_ns(0, 1e-6));
        $display("target = %0d", target_count(850e6));
        $display("count = %.12e", count_hz(1));
        $finish;
    end
endmodule
""")
    vvp = tmp_path / "arithmetic.vvp"
    subprocess.run(["iverilog", "-g2012", "-I", str(tmp_path), "-o", str(vvp), "-s", "arithmetic_tb",
                    str(tuner_bench.ROOT / "benches" / "tuner_master.sv"), str(top)], check=True)
    text = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, check=True).stdout
    value = {name: float(number) for name, number in re.findall(r"^(\w+) = (\S+)$", text, re.M)}
    print(value)

    assert value["frequency"] == pytest.approx(loop.master_frequency(card, 32, 27), rel=1e-9)
    assert value["above"] > 0 > value["below"]
    assert value["below"] == pytest.approx(tuned.card_conductance(card, 32, 26), rel=1e-9)

    # 2 C / g ln(adet / sqrt(kT/C)) with 5 pF, 100 uS, 80 mV and 300.15 K is 793.0 ns
    floor = math.sqrt(1.380649e-23 * 300.15 / 5e-12)
    assert value["growth"] == pytest.approx(1e9 * 2 * 5e-12 / 1e-4 * math.log(0.08 / floor), rel=1e-9)
    assert value["growth"] == pytest.approx(793.0, abs=0.1)
    assert value["silent"] >= 1e29
    assert value["target"] == tuned.target(850e6) == 1272
    assert value["count"] == pytest.approx(8 * 26e6 / 312, rel=1e-12)

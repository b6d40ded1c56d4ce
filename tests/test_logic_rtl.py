import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LOGIC = ["savwake_sync.sv", "savwake_calibration.sv", "savwake_correlator.sv", "savwake_sar.sv", "savwake_logic.sv"]
SOURCES = LOGIC + ["savwake_logic_tb.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")

# every check of the bench prints one line, so a check that did not run shows in the count
CHECKS = 86
SAR_CHECKS = 44

# d_cosim fills pins_in and pins_out from index 0, in the bridge's order
PIN_ORDER = """`timescale 1ns / 1ps
module pin_order_tb;
    logic [0:26] pins_in = {1'b0, 1'b1, 1'b1, 1'b0, 1'b0, 16'h0F35, 4'd3, 1'b0, 1'b1};
    logic [0:22] pins_out;
    savwake_logic_cosim dut (.*);
    always #500000 pins_in[0] = ~pins_in[0];
    always #15259 pins_in[25] = ~pins_in[25];
    // sar comparator on an env of 22.5 LSB
    always @(posedge pins_out[10]) pins_in[26] <= #1000 (pins_out[12:16] <= 5'd22);
    initial begin
        #1 pins_in[1] = 1'b0;
        #1;
        $display("clk %b rst_n %b dout %b recal %b wake_clr %b", dut.logic_top.clk, dut.logic_top.rst_n,
                 dut.logic_top.dout, dut.logic_top.recal, dut.logic_top.wake_clr);
        $display("wake_word %h max_errors %0d", dut.logic_top.wake_word, dut.logic_top.max_errors);
        $display("sar_clk %b sar_dout %b", dut.logic_top.sar_clk, dut.logic_top.sar_dout);
        $display("pins_out %b", pins_out);
        #1000 pins_in[1] = 1'b1;
        @(negedge pins_out[11]);
        #1 $display("first trial %b", pins_out[12:16]);
        @(posedge pins_out[17]);
        #1 $display("sar_valid %b sar_code %b", pins_out[17], pins_out[18:22]);
        $finish(0);
    end
endmodule
"""


def run_bench(folder, top, sources):
    image = folder / f"{top}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top,
                               *(str(ROOT / "logic" / name) for name in sources)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout.splitlines()


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("rtl"), "savwake_logic_tb", SOURCES)


@pytest.fixture(scope="module")
def sar_bench(tmp_path_factory):
    return run_bench(tmp_path_factory.mktemp("sar"), "savwake_sar_tb", LOGIC + ["savwake_sar_tb.sv"])


def test_bench_ends_with_its_summary(bench):
    code, lines = bench
    assert code == 0, "vvp stopped with an error"
    assert lines and SUMMARY.match(lines[-1]), "no summary line at the end of the bench"


def test_every_check_ran(bench):
    _, lines = bench
    summary = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    assert len(summary) == 1, "no summary line"
    passed, failed = (int(value) for value in summary[0].groups())
    results = [line for line in lines if line.startswith(("pass  ", "FAIL  "))]
    assert len(results) == passed + failed
    assert passed + failed == CHECKS


def test_no_check_fails(bench):
    _, lines = bench
    failures = [line for line in lines if line.startswith("FAIL  ")]
    assert not failures, "\n".join(failures)
    assert any(SUMMARY.match(line) and line.endswith(" 0 failed") for line in lines)


def test_cosim_pin_order(tmp_path):
    # held in reset: code 6 (g1 = g2 = 3), vslice, track and acquire high
    bench = tmp_path / "pin_order_tb.sv"
    bench.write_text(PIN_ORDER)
    image = tmp_path / "pin_order.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "pin_order_tb",
                    *(str(ROOT / "logic" / name) for name in LOGIC),
                    str(ROOT / "logic/savwake_logic_cosim.sv"), str(bench)], check=True)
    lines = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True).stdout.splitlines()
    assert "clk 0 rst_n 0 dout 1 recal 0 wake_clr 0" in lines
    assert "wake_word 0f35 max_errors 3" in lines
    assert "sar_clk 0 sar_dout 1" in lines
    assert "pins_out 11110001100000000000000" in lines
    # bit 4 of sar_bits and sar_code comes first
    assert "first trial 10000" in lines
    assert "sar_valid 1 sar_code 10110" in lines


def test_sar_bench(sar_bench):
    code, lines = sar_bench
    assert code == 0, "vvp stopped with an error"
    summary = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    assert len(summary) == 1 and lines[-1] == summary[0].group(0), "no summary line at the end of the bench"
    passed, failed = (int(value) for value in summary[0].groups())
    assert passed + failed == SAR_CHECKS
    failures = [line for line in lines if line.startswith("FAIL  ")]
    assert not failures, "\n".join(failures)


def test_reset_leaves_no_unknown_output(tmp_path):
    code, lines = run_bench(tmp_path, "savwake_logic_reset_tb", LOGIC + ["savwake_logic_reset_tb.sv"])
    assert code == 0, "\n".join(lines[-5:])
    states = [line for line in lines if line.startswith("reset in ")]
    assert len(states) == 12
    assert all(line.endswith(": 0 unknown") for line in states)
    assert "unknown_outputs = 0" in lines

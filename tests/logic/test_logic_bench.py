import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
spec = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic.py")
logic_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_bench)

RTL = (ROOT / "rtl" / "sequencer.sv").read_text()

# A counter in place of the shift register, as design review case 5 has it: from power-up with en high
# its count stays unknown in Icarus. The count is held in stage, where the testbench deposits its states.
COUNTER = """\
`timescale 1ns / 1ps
module sequencer #(parameter int RELEASE_STAGES = 5, parameter int READY_STAGES = 7) (
    input logic clk_seq, input logic en,
    output logic bias_en, output logic lo_en, output logic div_rst, output logic sw_en, output logic ready
);
    localparam int LAST = RELEASE_STAGES + READY_STAGES + 2;
    logic [1:0] sync;
    logic [13:0] stage;
    always_ff @(posedge clk_seq or negedge en)
        if (!en) sync <= '0;
        else sync <= {sync[0], en};
    always_ff @(posedge clk_seq or negedge en)
        if (!en) stage <= '0;
        else if (sync[1] && stage != LAST) stage <= stage + 14'd1;
    assign bias_en = stage >= 1;
    assign lo_en = stage >= 1;
    assign div_rst = stage < RELEASE_STAGES + 1;
    assign sw_en = stage >= RELEASE_STAGES + 2;
    assign ready = stage >= LAST;
endmodule
"""


def variant(*edits):
    text = RTL
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def run_bench(tmp_path, rtl_text=None, env=None):
    rtl = ROOT / "rtl" / "sequencer.sv"
    if rtl_text is not None:
        rtl = tmp_path / "sequencer.sv"
        rtl.write_text(rtl_text)
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py"), "--rtl", str(rtl), "--work", str(tmp_path / "run")],
        capture_output=True, text=True, env=env,
    )
    figures = {}
    if result.returncode == 0:
        figures = logic_bench.parse_figures(result.stdout, ("failures", "checks", "x_outputs", "reset_samples"))
    return result, figures


# PARSER
def test_parse_known_figures():
    text = "en 463.0, bias_en +47.0\nchecks = 34811\nfailures = 0\n$finish called at 1 (1ps)\n"
    assert logic_bench.parse_figures(text, ("checks", "failures")) == {"checks": 34811, "failures": 0}


@pytest.mark.parametrize("text, message", [
    ("checks = 12\n", "no failures"),
    ("", "no checks or failures"),
    ("checks = 12\nfailures = 0\nfailures = 3\n", "printed twice"),
    ("checks = 12x\nfailures = 0\n", "not a count"),
    ("checks = -4\nfailures = 0\n", "not a count"),
    ("checks = 1.5\nfailures = 0\n", "not a count"),
])
def test_parse_missing_or_garbled(text, message):
    with pytest.raises(logic_bench.BenchError, match=message):
        logic_bench.parse_figures(text, ("checks", "failures"))


# THE BENCH ON THE RTL
def test_clean_rtl_passes(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0 and figures["x_outputs"] == 0
    assert figures["checks"] > 10000 and figures["reset_samples"] > 1000
    assert "bias_en +47.0, div_rst falls +147.0, sw_en +167.0, ready +307.0 ns" in result.stderr


@pytest.mark.parametrize("edits", [
    [("assign ready = &stage[LENGTH-1:0];", "assign ready = &stage[LENGTH-2:0];")],
    [("localparam int LENGTH = SWITCH_STAGE + READY_STAGES + 1;",
      "localparam int LENGTH = SWITCH_STAGE + READY_STAGES + 2;")],
    [("assign div_rst = ~&stage[RELEASE_STAGES:0];", "assign div_rst = ~&stage[RELEASE_STAGES-1:0];")],
    [("else stage <= {stage[LENGTH-2:0], sync[1]};", "else stage <= {stage[LENGTH-2:0], en};")],
    [("else stage <= {stage[LENGTH-2:0], sync[1]};", "else stage <= {stage[LENGTH-2:0], sync[0]};")],
    [("posedge clk_seq or negedge en) begin\n        if (!en) sync", "negedge clk_seq or negedge en) begin\n"
      "        if (!en) sync"),
     ("posedge clk_seq or negedge en) begin\n        if (!en) stage", "negedge clk_seq or negedge en) begin\n"
      "        if (!en) stage")],
], ids=["ready_early", "ready_late", "release_early", "en_bypasses_synchroniser", "one_flop_synchroniser",
        "falling_clock_edge"])
def test_sequence_faults_fail(tmp_path, edits):
    result, figures = run_bench(tmp_path, variant(*edits))
    assert result.returncode == 0, result.stderr
    assert figures["failures"] > 0


def test_clear_on_the_clock_only_leaves_unknown_outputs(tmp_path):
    result, figures = run_bench(tmp_path, variant(
        ("always_ff @(posedge clk_seq or negedge en) begin\n        if (!en) stage",
         "always_ff @(posedge clk_seq) begin\n        if (!en) stage")))
    assert result.returncode == 0, result.stderr
    assert figures["x_outputs"] > 0 and figures["failures"] > 0


def test_counter_sequence_stays_unknown_after_power_up_with_en_high(tmp_path):
    result, figures = run_bench(tmp_path, COUNTER)
    assert result.returncode == 0, result.stderr
    assert figures["x_outputs"] > 0


# A CHECK THAT CAN'T RUN FAILS
def test_missing_simulator_fails(tmp_path):
    result, _ = run_bench(tmp_path, env={**os.environ, "PATH": str(tmp_path)})
    assert result.returncode != 0
    assert "iverilog is not on the PATH" in result.stderr
    assert "failures =" not in result.stdout


def test_compile_error_fails(tmp_path):
    result, _ = run_bench(tmp_path, RTL.replace("endmodule", ""))
    assert result.returncode != 0
    assert "iverilog failed" in result.stderr
    assert "failures =" not in result.stdout


def test_compile_warning_fails(tmp_path):
    result, _ = run_bench(tmp_path, variant(("`timescale 1ns / 1ps\n", "")))
    assert result.returncode != 0
    assert "iverilog warned" in result.stderr
    assert "failures =" not in result.stdout


def test_missing_rtl_fails(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py"), "--rtl", str(tmp_path / "none.sv"),
         "--work", str(tmp_path / "run")],
        capture_output=True, text=True,
    )
    assert result.returncode != 0
    assert "failures =" not in result.stdout

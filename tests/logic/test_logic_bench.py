import importlib.util
import json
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
# its count stays unknown in Icarus. Its flops are held in chain, where the power-up sweep deposits its states.
COUNTER = """\
`timescale 1ns / 1ps
module sequencer #(parameter int RELEASE_STAGES = 5, parameter int READY_STAGES = 7) (
    input logic clk_seq, input logic en,
    output logic bias_en, output logic lo_en, output logic div_rst, output logic sw_en, output logic ready
);
    localparam int LAST = RELEASE_STAGES + READY_STAGES + 2;
    logic [15:0] chain;
    logic [13:0] count;
    assign count = chain[15:2];
    always_ff @(posedge clk_seq or negedge en)
        if (!en) chain <= '0;
        else if (chain[1] && count != LAST) chain <= {count + 14'd1, chain[0], en};
        else chain <= {count, chain[0], en};
    assign bias_en = count >= 1;
    assign lo_en = count >= 1;
    assign div_rst = count < RELEASE_STAGES + 1;
    assign sw_en = count >= RELEASE_STAGES + 2;
    assign ready = count >= LAST;
endmodule
"""

# The decode of the signed-off circuit before the state check: each output the AND of every stage up to its
# own, which a corrupted power-up state can satisfy at once.
PREFIX_DECODE = [
    ("else chain <= {{LENGTH + 1{1'b0}}, en};", "else chain <= {chain[LENGTH:0], en};"),
    ("assign bias_en = filled_from_bottom & stage[0];", "assign bias_en = stage[0];"),
    ("assign lo_en = filled_from_bottom & stage[0];", "assign lo_en = stage[0];"),
    ("assign div_rst = ~(filled_from_bottom & stage[RELEASE_STAGES]);", "assign div_rst = ~&stage[RELEASE_STAGES:0];"),
    ("assign sw_en = filled_from_bottom & stage[SWITCH_STAGE];", "assign sw_en = &stage[SWITCH_STAGE:0];"),
    ("assign ready = filled_from_bottom & stage[LENGTH-1];", "assign ready = &stage[LENGTH-1:0];"),
]

def variant(*edits):
    text = RTL
    for old, new in edits:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text


def write_rtl(tmp_path, rtl_text):
    if rtl_text is None:
        return ROOT / "rtl" / "sequencer.sv"
    tmp_path.mkdir(parents=True, exist_ok=True)
    rtl = tmp_path / "sequencer.sv"
    rtl.write_text(rtl_text)
    return rtl


def run_bench(tmp_path, rtl_text=None, env=None):
    result = subprocess.run(
        [sys.executable, str(ROOT / "benches" / "logic.py"), "--rtl", str(write_rtl(tmp_path, rtl_text)),
         "--work", str(tmp_path / "run")],
        capture_output=True, text=True, env=env,
    )
    figures = {}
    if result.returncode == 0:
        figures = logic_bench.parse_figures(result.stdout, logic_bench.PRINTED)
    return result, figures


# One testbench of the bench on its own, for the faults that only it has to catch.
def run_top(tmp_path, top, rtl_text):
    _, sources, names = next(run for run in logic_bench.RUNS if run[0] == top)
    work = tmp_path / "run"
    work.mkdir(parents=True)
    text = logic_bench.simulate(top, [write_rtl(tmp_path, rtl_text), *(logic_bench.LOGIC / name for name in sources)],
                                work)
    return logic_bench.parse_figures(text, names)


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


def test_combine_sums_both_testbenches():
    figures = {"checks": 300, "failures": 2, "power_up_checks": 4000, "power_up_failures": 5, "reset_samples": 9,
               "power_up_flops": 3, "power_up_states": 8, "power_up_flops_short": 2, "power_up_states_short": 4}
    combined = logic_bench.combine(figures)
    assert (combined["checks"], combined["failures"]) == (4300, 7)
    assert (combined["testbench_checks"], combined["testbench_failures"]) == (300, 2)


@pytest.mark.parametrize("key, value", [("power_up_states", 7), ("power_up_states", 16), ("power_up_states_short", 3),
                                        ("power_up_flops", 4), ("power_up_checks", 0), ("checks", 0)])
def test_combine_fails_on_a_short_sweep_or_no_check(key, value):
    figures = {"checks": 300, "failures": 0, "power_up_checks": 4000, "power_up_failures": 0, "reset_samples": 9,
               "power_up_flops": 3, "power_up_states": 8, "power_up_flops_short": 2, "power_up_states_short": 4}
    with pytest.raises(logic_bench.BenchError):
        logic_bench.combine({**figures, key: value})


# THE BENCH ON THE RTL
def test_clean_rtl_passes(tmp_path):
    result, figures = run_bench(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == 0 and figures["x_outputs"] == 0
    assert figures["testbench_checks"] > 10000 and figures["reset_samples"] > 1000
    assert figures["checks"] == figures["testbench_checks"] + figures["power_up_checks"]
    assert figures["power_up_flops"] == 16 and figures["power_up_states"] == 2 ** 16
    assert figures["power_up_states_short"] == 2 ** 9
    assert figures["enables"] > 400 and figures["aborts"] > 300
    assert "bias_en +47.0, div_rst falls +147.0, sw_en +167.0, ready +307.0 ns" in result.stderr


# The sweep deposits every state of chain, so chain must hold every flop that synthesis finds.
def test_sweep_state_is_every_flop(tmp_path):
    netlist = tmp_path / "sequencer.json"
    subprocess.run(["yosys", "-q", "-p", f"read_slang {ROOT / 'rtl' / 'sequencer.sv'}; synth -top sequencer "
                    f"-flatten; write_json {netlist}"], check=True, cwd=tmp_path)
    cells = json.loads(netlist.read_text())["modules"]["sequencer"]["cells"].values()
    flops = sum(1 for cell in cells if "DFF" in cell["type"].upper())
    assert flops == 16


SEQUENCE_FAULTS = {
    "ready_early": [("assign ready = filled_from_bottom & stage[LENGTH-1];",
                     "assign ready = filled_from_bottom & stage[LENGTH-2];")],
    "ready_late": [("localparam int LENGTH = SWITCH_STAGE + READY_STAGES + 1;",
                    "localparam int LENGTH = SWITCH_STAGE + READY_STAGES + 2;")],
    "release_early": [("assign div_rst = ~(filled_from_bottom & stage[RELEASE_STAGES]);",
                       "assign div_rst = ~(filled_from_bottom & stage[RELEASE_STAGES-1]);")],
    "en_bypasses_first_flop": [("else if (filled_from_bottom) chain <= {chain[LENGTH:0], en};",
                                "else if (filled_from_bottom) chain <= {chain[LENGTH:1], en, en};")],
    "one_flop_synchroniser": [("else if (filled_from_bottom) chain <= {chain[LENGTH:0], en};",
                               "else if (filled_from_bottom) chain <= {chain[LENGTH:2], chain[0], chain[0], en};")],
    "falling_clock_edge": [("always_ff @(posedge clk_seq or negedge en)", "always_ff @(negedge clk_seq or negedge en)")],
}


@pytest.mark.parametrize("name", SEQUENCE_FAULTS)
def test_sequence_faults_fail(tmp_path, name):
    figures = run_top(tmp_path, "sequencer_tb", variant(*SEQUENCE_FAULTS[name]))
    assert figures["failures"] > 0


# Both leave the wake-up from a clear as it was, so only the power-up sweep can catch them.
POWER_UP_FAULTS = {
    "prefix_decode": PREFIX_DECODE,
    "switches_without_state_check": [("assign sw_en = filled_from_bottom & stage[SWITCH_STAGE];",
                                      "assign sw_en = stage[SWITCH_STAGE];")],
}


@pytest.mark.parametrize("name", POWER_UP_FAULTS)
def test_power_up_faults_fail_only_the_sweep(tmp_path, name):
    rtl = variant(*POWER_UP_FAULTS[name])
    assert run_top(tmp_path / "testbench", "sequencer_tb", rtl)["failures"] == 0
    assert run_top(tmp_path / "sweep", "sequencer_power_up", rtl)["power_up_failures"] > 0


def test_clear_on_the_clock_only_leaves_unknown_outputs(tmp_path):
    rtl = variant(("always_ff @(posedge clk_seq or negedge en)", "always_ff @(posedge clk_seq)"))
    assert run_top(tmp_path, "sequencer_reset", rtl)["x_outputs"] > 0
    assert run_top(tmp_path / "testbench", "sequencer_tb", rtl)["failures"] > 0


def test_counter_sequence_stays_unknown_after_power_up_with_en_high(tmp_path):
    assert run_top(tmp_path, "sequencer_reset", COUNTER)["x_outputs"] > 0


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

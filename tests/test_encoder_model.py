import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

PROBE = """
module probe;
    import transition_code_pkg::*;
    logic clk = 0;
    logic [31:1] t;
    logic [31:1] onehot;
    correction_model correction (.clk(clk), .t(t), .onehot(onehot));
    initial begin
        while ($fscanf(32'h8000_0000, "%b", t) == 1) begin
            #1 clk = 1;
            #1 clk = 0;
            $display("%0d %b", transition_code(t), onehot);
        end
        $finish;
    end
endmodule
"""


def word(ones, flips=()):
    bits = [1 if position <= ones else 0 for position in range(1, 32)]
    for position in flips:
        bits[position - 1] ^= 1
    return "".join(str(bit) for bit in reversed(bits))


def run_probe(tmp_path, words):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    (tmp_path / "probe.sv").write_text(PROBE)
    binary = tmp_path / "probe"
    sources = [ROOT / "model/correction_model.sv", ROOT / "model/transition_code.sv", tmp_path / "probe.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", binary, *sources], check=True)
    done = subprocess.run(["vvp", "-n", binary], input="\n".join(words) + "\n", capture_output=True, text=True, check=True)
    rows = [line.split() for line in done.stdout.splitlines() if line[:1].isdigit() or line.startswith("-")]
    return [(int(code), onehot) for code, onehot in rows]


def hot_positions(onehot):
    return [32 - index for index, bit in enumerate(onehot, start=1) if bit == "1"]


# clean words, the tied ends included
def test_clean_words(tmp_path):
    results = run_probe(tmp_path, [word(ones) for ones in (0, 1, 5, 30, 31)])
    assert [code for code, _ in results] == [0, 1, 5, 30, 31]
    assert [hot_positions(onehot) for _, onehot in results] == [[], [1], [5], [30], [31]]


# a zero below the top one and a one above the top zero give different codes
def test_bubbles_on_either_side(tmp_path):
    below = word(10, flips=[9])
    above = word(10, flips=[12])
    results = run_probe(tmp_path, [below, above])
    assert results[0][0] == 8 and hot_positions(results[0][1]) == [8]
    assert results[1][0] == 10 and hot_positions(results[1][1]) == [10]


# a lone one far above the transition is removed, and a deep zero leaves two hot cells
def test_bubbles_far_from_the_transition(tmp_path):
    results = run_probe(tmp_path, [word(3, flips=[20]), word(20, flips=[3])])
    assert results[0][0] == 3 and hot_positions(results[0][1]) == [3]
    assert results[1][0] == 2 and sorted(hot_positions(results[1][1])) == [2, 20]


# an unknown bit gives no code
def test_unknown_bit(tmp_path):
    results = run_probe(tmp_path, [word(4)[:20] + "x" + word(4)[21:]])
    assert results[0][0] == -1


# the flow check refuses a missing database
def test_flow_check_fails_without_database(tmp_path):
    if shutil.which("openroad") is None:
        pytest.fail("openroad is not installed")
    environment = dict(os.environ, ENCODER_RESULTS=str(tmp_path), ENCODER_LOGS=str(tmp_path),
                       ENCODER_SDC=str(ROOT / "flow/encoder/constraint.sdc"),
                       SLOW_LIB_FILES="missing.lib", FAST_LIB_FILES="missing.lib", PDK_ROOT=str(tmp_path))
    done = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", ROOT / "flow/encoder/judge.tcl"],
                          env=environment, capture_output=True, text=True, timeout=120)
    assert done.returncode != 0
    assert "no 6_final.odb" in done.stdout

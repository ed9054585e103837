# ==========================================================================
# test_bist.py  figures of the self-test testbenches from their output
# ==========================================================================

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "harness" / "bist.py"
sys.path.insert(0, str(SCRIPT.parent))

import bist  # noqa: E402
from bist import BenchError  # noqa: E402

BENCH = """\
case  0  fault_free                done 1  fail 0  address  0  bits 0000  pass
case  1  stuck_at_0                done 1  fail 0  address  0  bits 0000  FAIL 2 checks
case  2  transition_up             done 0  fail 0  address  0  bits 0000  FAIL 3 checks
case  3  retention                 done 1  fail 0  address  0  bits 0000  not detectable: no pause
failures = 5
"""

RESET = """\
phase power_up       samples  9  unknown bits 3
phase driven         samples  9  unknown bits 0
phase march          samples 1915  unknown bits 4
unknown_outputs = 7
"""


# --------------------------------------------------------------------------
# March C- testbench
# --------------------------------------------------------------------------

def test_failures_add_up_from_the_cases():
    assert bist.parse_bench(BENCH) == 5


def test_undetectable_case_counts_nothing():
    text = BENCH.replace("FAIL 2 checks", "pass").replace("FAIL 3 checks", "pass")
    assert bist.parse_bench(text.replace("failures = 5", "failures = 0")) == 0


def test_failures_that_disagree_with_the_cases_fail():
    with pytest.raises(BenchError):
        bist.parse_bench(BENCH.replace("failures = 5", "failures = 2"))


def test_garbled_case_line_fails():
    with pytest.raises(BenchError):
        bist.parse_bench(BENCH.replace("bits 0000  pass", "bits 00"))


def test_foreign_line_fails():
    with pytest.raises(BenchError):
        bist.parse_bench("VCD warning: no dump\n" + BENCH)


def test_truncated_output_fails():
    with pytest.raises(BenchError):
        bist.parse_bench(BENCH.replace("failures = 5\n", ""))


def test_empty_output_fails():
    with pytest.raises(BenchError):
        bist.parse_bench("")


def test_summary_alone_fails():
    with pytest.raises(BenchError):
        bist.parse_bench("failures = 0\n")


def test_cases_out_of_order_fail():
    with pytest.raises(BenchError):
        bist.parse_bench(BENCH.replace("case  2", "case  7"))


# --------------------------------------------------------------------------
# Reset test
# --------------------------------------------------------------------------

def test_unknown_outputs_add_up_from_the_phases():
    assert bist.parse_reset(RESET) == 7


def test_unknown_outputs_that_disagree_with_the_phases_fail():
    with pytest.raises(BenchError):
        bist.parse_reset(RESET.replace("unknown_outputs = 7", "unknown_outputs = 0"))


def test_phase_without_samples_fails():
    with pytest.raises(BenchError):
        bist.parse_reset(RESET.replace("samples  9", "samples  0", 1))


def test_garbled_phase_line_fails():
    with pytest.raises(BenchError):
        bist.parse_reset(RESET.replace("unknown bits 3", "unknown bits x"))


def test_missing_reset_summary_fails():
    with pytest.raises(BenchError):
        bist.parse_reset(RESET.replace("unknown_outputs = 7\n", ""))


# --------------------------------------------------------------------------
# Whole script with stand-in tools
# --------------------------------------------------------------------------

IVERILOG = """#!/bin/sh
echo "$@" >> "$FAKE_COMPILES"
while [ $# -gt 0 ]; do
  if [ "$1" = "-o" ]; then touch "$2"; fi
  shift
done
exit ${FAKE_IVERILOG_EXIT:-0}
"""

VVP = """#!/bin/sh
case "$2" in
  *bist_reset_tb.vvp) cat "$FAKE_RESET" ;;
  *) cat "$FAKE_BENCH" ;;
esac
"""


def run_script(tmp_path, bench, reset, iverilog_exit=0):
    tools = tmp_path / "tools"
    tools.mkdir()
    for name, text in (("iverilog", IVERILOG), ("vvp", VVP)):
        path = tools / name
        path.write_text(text)
        path.chmod(0o755)
    (tmp_path / "bench.txt").write_text(bench)
    (tmp_path / "reset.txt").write_text(reset)

    env = dict(os.environ)
    env["PATH"] = f"{tools}{os.pathsep}{env['PATH']}"
    env["FAKE_BENCH"] = str(tmp_path / "bench.txt")
    env["FAKE_RESET"] = str(tmp_path / "reset.txt")
    env["FAKE_IVERILOG_EXIT"] = str(iverilog_exit)
    env["FAKE_COMPILES"] = str(tmp_path / "compiles.txt")
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "run")],
                          cwd=ROOT, env=env, capture_output=True, text=True)


def test_script_prints_both_figures(tmp_path):
    result = run_script(tmp_path, BENCH, RESET)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["failures = 5", "unknown_outputs = 7"]


def test_only_the_march_testbench_reads_the_fault_model(tmp_path):
    result = run_script(tmp_path, BENCH, RESET)
    assert result.returncode == 0, result.stderr
    compiles = (tmp_path / "compiles.txt").read_text().splitlines()
    model = str(ROOT / "benches" / "nunas_macro_faults.sv")
    view = str(ROOT / "rtl" / "nunas_macro.sv")
    bench, reset = (line.split() for line in compiles)
    assert model in bench and view in bench
    assert model not in reset and view in reset


def test_script_fails_on_garbled_simulation_output(tmp_path):
    result = run_script(tmp_path, BENCH, "phase power_up samples\n")
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_missing_simulation_output(tmp_path):
    result = run_script(tmp_path, "", RESET)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_fails_on_compile_error(tmp_path):
    result = run_script(tmp_path, BENCH, RESET, iverilog_exit=1)
    assert result.returncode != 0
    assert result.stdout == ""


def test_script_needs_a_run_folder():
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# --------------------------------------------------------------------------
# Macro views
# --------------------------------------------------------------------------

def parameters(path):
    return re.findall(r"^\s*parameter\b.*?(\w+)\s*=", path.read_text(), re.MULTILINE)


def test_product_view_has_no_fault_parameter():
    assert parameters(ROOT / "rtl" / "nunas_macro.sv") == ["CLOCK_TO_Q"]


def test_fault_model_keeps_the_view_parameter_and_adds_the_faults():
    assert parameters(ROOT / "benches" / "nunas_macro_faults.sv") == [
        "CLOCK_TO_Q", "FAULT", "FAULT_WORD", "FAULT_BIT", "AGGRESSOR_WORD", "AGGRESSOR_BIT",
        "OTHER_WORD", "RISING", "VALUE", "RETENTION"]


# A behavioural test against x can be folded to a constant by synthesis,
# which once removed the whole array, so the flops are counted.
def test_product_view_synthesises_to_its_array(tmp_path):
    script = (f"read_slang -D SYNTHESIS {ROOT / 'rtl' / 'nunas_macro.sv'}; "
              "synth -top nunas_macro; tee -q -o stat.txt stat")
    result = subprocess.run(["yosys", "-q", "-p", script], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    stat = (tmp_path / "stat.txt").read_text()
    flops = re.findall(r"^\s*(\d+)\s+\$_S?DFF\w*$", stat, re.MULTILINE)
    assert sum(int(count) for count in flops) == 64 * 4 + 4

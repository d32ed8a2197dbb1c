# ==============================================================================================
# test_logic.py  rotator bench, reset test and their glue
# ==============================================================================================
"""Each case runs benches/logic/logic.tcl in a scratch tree that holds copies of the rotator,
a channel model and the benches, so that a change to one copy tests what the bench sees."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "kniva_rotator.sv"
MODEL = ROOT / "rtl" / "kniva_channel_model.sv"
IDEAL = CASES / "logic_ideal_model.sv"
FAULT = ROOT / "tests" / "faults" / "rotator_az_late.patch"


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: this test can't run"
    return path


def tree(tmp_path, rotator=None, model=None):
    """A scratch project with the rotator (text), a model (text) and benches/logic."""
    root = tmp_path / "tree"
    (root / "rtl").mkdir(parents=True)
    (root / "benches").mkdir()
    shutil.copytree(ROOT / "benches" / "logic", root / "benches" / "logic")
    (root / "rtl" / "kniva_rotator.sv").write_text(RTL.read_text() if rotator is None else rotator)
    (root / "rtl" / "kniva_channel_model.sv").write_text(IDEAL.read_text() if model is None else model)
    return root


def run(root, env=None, args=("out",)):
    tool("tclsh")
    return subprocess.run(["tclsh", "benches/logic/logic.tcl", *args], cwd=root, capture_output=True,
                          text=True, env=env, timeout=300)


def figures(done):
    """{name: count} from the glue's output; it must have ended well."""
    assert done.returncode == 0, done.stderr
    found = dict(re.findall(r"^(\w+) = (\d+)$", done.stdout, re.M))
    assert sorted(found) == ["failures", "reset_unknowns"], done.stdout
    return {name: int(value) for name, value in found.items()}


# ----------------------------------------------------------------------------------------------
# The project's rotator and model
# ----------------------------------------------------------------------------------------------

def test_project_rotator_and_model_pass(tmp_path):
    assert MODEL.exists(), "rtl/kniva_channel_model.sv is missing"
    done = run(tree(tmp_path, model=MODEL.read_text()))
    assert figures(done) == {"failures": 0, "reset_unknowns": 0}


def test_ideal_model_passes(tmp_path):
    assert figures(run(tree(tmp_path))) == {"failures": 0, "reset_unknowns": 0}


# ----------------------------------------------------------------------------------------------
# Known-bad rotators
# ----------------------------------------------------------------------------------------------

def test_planted_fault_fails_the_bench(tmp_path):
    """az held half a tick too long: the table and the non-overlap rules both see it."""
    root = tree(tmp_path)
    tool("patch")
    subprocess.run(["patch", "-p1", "-i", FAULT], cwd=root, check=True, capture_output=True)
    assert FAULT.read_text().startswith("Deliberate test bug")
    assert (root / "rtl" / "kniva_rotator.sv").read_text() != RTL.read_text()
    done = run(root)
    result = figures(done)
    assert result["failures"] >= 16  # at least one a frame
    log = (root / "out" / "kniva_logic_tb.log").read_text()
    assert "trk broke" in log and "az 1 fb 0" in log


def test_trk_a_tick_late_fails(tmp_path):
    """trk breaking at tick 5 instead of 4 meets fb's make: a wrong phase edge."""
    text = RTL.read_text()
    late = text.replace("tick_n <= 4'd3;", "tick_n <= 4'd4;").replace("tick <= 4'd3;\n", "tick <= 4'd4;\n")
    assert late != text
    assert figures(run(tree(tmp_path, rotator=late)))["failures"] > 0


def test_range_latched_a_frame_early_fails(tmp_path):
    """lo taken as the slice enters W instead of D: grp and hrng move a frame off the table."""
    text = RTL.read_text()
    early = text.replace("(st_n[k] == D && tick_n == 4'd0)", "(st_n[k] == W && tick_n == 4'd0)")
    assert early != text
    assert figures(run(tree(tmp_path, rotator=early)))["failures"] > 0


def test_unreset_held_fails_the_reset_test(tmp_path):
    """held left out of the reset: unknown from power-up until its first free edge."""
    text = RTL.read_text()
    broken = text.replace("      held  <= 2'd0;\n", "")
    assert broken != text
    result = figures(run(tree(tmp_path, rotator=broken)))
    assert result["reset_unknowns"] > 0
    assert result["failures"] > 0


def test_synchronous_reset_fails(tmp_path):
    """The release flops taking rst_n only at clock edges: the reset state comes a clock edge
    after rst_n falls, not at once."""
    text = RTL.read_text()
    synchronous = text.replace("always_ff @(posedge clk or negedge rst_n)", "always_ff @(posedge clk)") \
                      .replace("always_ff @(negedge clk or negedge rst_n)", "always_ff @(negedge clk)")
    assert synchronous != text
    root = tree(tmp_path, rotator=synchronous)
    assert figures(run(root))["failures"] > 0
    assert "rst_n asserted" in (root / "out" / "kniva_logic_tb.log").read_text()


# ----------------------------------------------------------------------------------------------
# Known-bad models: the held output against the injected charge
# ----------------------------------------------------------------------------------------------

@pytest.mark.parametrize("change", [
    ("GAIN_SCALE = 1.0", "GAIN_SCALE = 2.0"),
    ("GAIN_SCALE = 1.0", "GAIN_SCALE = 0.5"),
    ("SWAP_RANGE = 1'b0", "SWAP_RANGE = 1'b1"),
    ("LAG        = 0 ", "LAG        = 1 "),
    ("LAG        = 0 ", "LAG        = 3 "),
])
def test_wrong_model_fails(tmp_path, change):
    text = IDEAL.read_text()
    model = text.replace(*change)
    assert model != text
    result = figures(run(tree(tmp_path, model=model)))
    assert result["failures"] > 100  # most of the 236 held checks
    assert result["reset_unknowns"] == 0


def test_gain_within_tolerance_passes_both_ways(tmp_path):
    """1.5 % of gain either way is inside the stated 2 % + 45 mV; 12 % is not."""
    text = IDEAL.read_text()
    for scale, want_zero in (("1.015", True), ("0.985", True), ("1.12", False), ("0.88", False)):
        model = text.replace("GAIN_SCALE = 1.0", f"GAIN_SCALE = {scale}")
        result = figures(run(tree(tmp_path / scale, model=model)))
        assert (result["failures"] == 0) == want_zero, scale


def test_model_with_unknown_output_fails_the_reset_test(tmp_path):
    """A model that registers valid again without a reset leaves it unknown until the first
    clock edge; one that never writes out leaves it NaN."""
    text = IDEAL.read_text()
    registered = text.replace("  logic az, fb;\n", "  logic az, fb, valid_now;\n  always @(posedge clk) valid <= valid_now;\n") \
                     .replace(".held, .hrng, .valid);", ".held, .hrng, .valid(valid_now));")
    assert registered != text
    result = figures(run(tree(tmp_path / "valid", model=registered)))
    assert result["reset_unknowns"] > 0
    silent = text.replace("    out = 0.45;\n", "    out = 0.0 / 0.0;\n") \
                 .replace("always @(posedge az) out = 0.45;", "").replace("always @(posedge fb) out", "real unused;\n  always @(posedge fb) unused")
    assert silent != text
    result = figures(run(tree(tmp_path / "out", model=silent)))
    assert result["reset_unknowns"] > 0
    assert "out = nan" in (tmp_path / "out" / "tree" / "out" / "kniva_reset_tb.log").read_text().lower()


# ----------------------------------------------------------------------------------------------
# The glue: a check that can't run fails
# ----------------------------------------------------------------------------------------------

def test_missing_model_fails(tmp_path):
    root = tree(tmp_path)
    (root / "rtl" / "kniva_channel_model.sv").unlink()
    done = run(root)
    assert done.returncode == 1 and "kniva_channel_model.sv is missing" in done.stderr
    assert "failures" not in done.stdout


def test_syntax_error_fails(tmp_path):
    root = tree(tmp_path)
    bench = root / "benches" / "logic" / "kniva_reset_tb.sv"
    bench.write_text(bench.read_text().replace("endmodule", "endmodul"))
    done = run(root)
    assert done.returncode == 1 and "iverilog exited" in done.stderr
    assert "reset_unknowns" not in done.stdout


def test_no_output_folder_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = run(tree(tmp_path), env=env, args=())
    assert done.returncode == 1 and "no output folder" in done.stderr


def test_output_folder_from_signoff_dir(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path / "signoff_dir"))
    done = run(tree(tmp_path), env=env, args=())
    assert figures(done)["failures"] == 0
    assert (tmp_path / "signoff_dir" / "kniva_logic_tb.log").exists()


def fake_vvp(tmp_path, body):
    """A PATH on which vvp is a shell script with the given body."""
    folder = tmp_path / "bin"
    folder.mkdir()
    script = folder / "vvp"
    script.write_text("#!/bin/sh\n" + body + "\n")
    script.chmod(0o755)
    return dict(os.environ, PATH=f"{folder}:{os.environ['PATH']}")


@pytest.mark.parametrize("body, complaint", [
    ("echo 'failures = 0'; exit 3", "vvp exited with status 3"),
    ("echo 'failures = many'; echo 'reset_unknowns = many'", "is not a count"),
    ("echo 'failures = -1'", "is not a count"),
    ("echo 'checks = 5'", "0 lines 'failures = ...'"),
    ("echo 'failures = 0'; echo 'failures = 0'", "2 lines 'failures = ...'"),
    ("kill -9 $$", "vvp"),
])
def test_garbled_or_failed_simulation_fails(tmp_path, body, complaint):
    tool("vvp")
    done = run(tree(tmp_path), env=fake_vvp(tmp_path, body))
    assert done.returncode == 1, done.stdout
    assert complaint in done.stderr
    assert not re.search(r"^failures = \d+$", done.stdout, re.M)

# ==============================================================================================
# test_flow.py  the flow script's figures and the routed netlist
# ==============================================================================================
"""The figures are read by flow/flow.tcl from the logs of a run; here a stand-in make leaves
the logs of the case, so that each reading is tested without running the flow. The routed
netlist itself is that of `make flow` (build/flow)."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "build" / "flow"
STAGE = Path("sky130hd/kniva_rotator/base")
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
sys.path.insert(0, str(ROOT / "tools"))
import rotator_spice  # noqa: E402

REPORT = """setup_slack_ns = 0.1356
hold_slack_ns = 0.1461
setup_slack_fast_ns = 1.9428
hold_slack_slow_ns = 0.2686
electrical_violations = 4
antenna_violations = 1
open_nets = 0
report = done
"""
ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 102.
[INFO DRT-0199]   Number of violations = 2.
"""


# ----------------------------------------------------------------------------------------------
# flow.tcl on the logs of a case
# ----------------------------------------------------------------------------------------------

def case(tmp_path, report=REPORT, route=ROUTE_LOG, klayout="3\n", make_status=0, yosys_status=0):
    """A scratch project with the flow's files, a stand-in make on PATH, and the logs that a
    run would leave in OUT (None: the file is absent). Returns (root, env)."""
    root = tmp_path / "tree"
    for name in ("flow", "rtl", "tools"):
        (root / name).mkdir(parents=True)
    for name in ("flow/config.mk", "flow/report.tcl", "flow/kniva_rotator.sdc", "flow/flow.tcl",
                 "rtl/kniva_rotator.sv", "tools/synth_rotator.tcl"):
        shutil.copy(ROOT / name, root / name)
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("# stand-in\n")
    bin_dir = tmp_path / "bin"
    bin_dir.mkdir()
    report_file = tmp_path / "report.txt"
    if report is not None:
        report_file.write_text(report)
    # the flow's `make run` prints the report; yosys stands in for synthesis
    (bin_dir / "make").write_text("#!/bin/sh\ncase \"$*\" in *RUN_SCRIPT*) cat %s 2>/dev/null;; esac\nexit %d\n"
                                  % (report_file, make_status))
    (bin_dir / "yosys").write_text("#!/bin/sh\nexit %d\n" % yosys_status)
    for name in ("make", "yosys"):
        (bin_dir / name).chmod(0o755)
    out = root / "out"
    for folder in ("logs", "reports"):
        (out / folder / STAGE).mkdir(parents=True)
    if route is not None:
        (out / "logs" / STAGE / "5_2_route.log").write_text(route)
    if klayout is not None:
        (out / "reports" / STAGE / "6_drc_count.rpt").write_text(klayout)
    env = dict(os.environ, PATH=f"{bin_dir}:{os.environ['PATH']}", FLOW_HOME=str(home))
    return root, env


def run(root, env):
    assert shutil.which("tclsh"), "tclsh is not on PATH: this test can't run"
    return subprocess.run(["tclsh", "flow/flow.tcl", "out"], cwd=root, env=env, capture_output=True,
                          text=True, timeout=120)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M)}


def test_figures_of_a_run(tmp_path):
    found = figures(run(*case(tmp_path)))
    # the router's last count, KLayout's, antennas, open nets and electrical checks add up
    assert found["route_drc"] == 2 and found["klayout_drc"] == 3
    assert found["violations"] == 2 + 3 + 1 + 0 + 4
    assert found["setup_slack_ns"] == pytest.approx(0.1356)
    assert found["hold_slack_ns"] == pytest.approx(0.1461)


def test_slow_setup_and_fast_hold_are_not_swapped(tmp_path):
    report = REPORT.replace("setup_slack_ns = 0.1356", "setup_slack_ns = -0.25") \
                   .replace("hold_slack_slow_ns = 0.2686", "hold_slack_slow_ns = 0.7")
    found = figures(run(*case(tmp_path, report=report)))
    assert found["setup_slack_ns"] == pytest.approx(-0.25)
    assert found["setup_slack_fast_ns"] == pytest.approx(1.9428)
    assert found["hold_slack_ns"] == pytest.approx(0.1461)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.7)


@pytest.mark.parametrize("change, complaint", [
    (dict(report=REPORT.replace("report = done\n", "")), "did not finish"),
    (dict(report=None), "did not finish"),
    (dict(report=REPORT.replace("hold_slack_ns = 0.1461", "hold_slack_ns = INF")), "no timed path"),
    (dict(report=REPORT.replace("setup_slack_ns = 0.1356", "setup_slack_ns = 1e+30")), "no timed path"),
    (dict(report=REPORT.replace("open_nets = 0\n", "")), "0 lines 'open_nets"),
    (dict(report=REPORT + "antenna_violations = 0\n"), "2 lines 'antenna_violations"),
    (dict(report=REPORT.replace("antenna_violations = 1", "antenna_violations = some")), "not a count"),
    (dict(route="[INFO DRT-0198] Complete detail routing.\n"), "no count of violations"),
    (dict(route=None), "5_2_route.log is missing"),
    (dict(klayout="many\n"), "not a count"),
    (dict(klayout=None), "6_drc_count.rpt is missing"),
    (dict(make_status=2), "failed"),
    (dict(yosys_status=1), "tools/synth_rotator.tcl failed"),
    (dict(yosys_status=124), "did not finish in 120 s"),
])
def test_a_garbled_or_missing_report_fails(tmp_path, change, complaint):
    done = run(*case(tmp_path, **change))
    assert done.returncode == 1, done.stdout
    assert complaint in done.stderr
    assert "violations =" not in done.stdout


def test_no_output_folder_fails(tmp_path):
    root, env = case(tmp_path)
    env.pop("SIGNOFF_DIR", None)
    done = subprocess.run(["tclsh", "flow/flow.tcl"], cwd=root, env=env, capture_output=True, text=True)
    assert done.returncode == 1 and "no output folder" in done.stderr


# ----------------------------------------------------------------------------------------------
# The routed netlist of `make flow`
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def routed():
    path = FLOW / "kniva_rotator.json"
    assert path.exists(), f"{path} is missing: run `make flow` first"
    return json.loads(path.read_text())["modules"]["kniva_rotator"]


def drivers(top):
    found = {}
    for cell in top["cells"].values():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                found[bits[0]] = cell
    return found


BUFFERS = ("sky130_fd_sc_hd__buf_", "sky130_fd_sc_hd__clkbuf_", "sky130_fd_sc_hd__dlygate",
           "sky130_fd_sc_hd__clkdlybuf", "sky130_fd_sc_hd__dlymetal")
FLOPS = ("sky130_fd_sc_hd__df", "sky130_fd_sc_hd__edf")


def test_routed_outputs_leave_flops_without_glitches(routed):
    """Behind the flow's buffers each output is a flop, an inverted flop, or the XOR of one
    rising-edge and one falling-edge flop, as synthesis left it."""
    driver = drivers(routed)

    def source(bit):
        cell = driver[bit]
        while cell["type"].startswith(BUFFERS):
            cell = driver[cell["connections"]["A"][0]]
        return cell

    rising = lambda cell: "CLK" in cell["connections"]
    falling = lambda cell: "CLK_N" in cell["connections"]
    for name, port in routed["ports"].items():
        if port["direction"] != "output":
            continue
        for bit in port["bits"]:
            cell = source(bit)
            kind = cell["type"]
            if kind.startswith(("sky130_fd_sc_hd__xor2", "sky130_fd_sc_hd__xnor2")):
                halves = [source(cell["connections"][pin][0]) for pin in ("A", "B")]
                assert all(half["type"].startswith(FLOPS) for half in halves), name
                assert sorted(map(rising, halves)) == [False, True], name
                assert sorted(map(falling, halves)) == [False, True], name
            elif kind.startswith(("sky130_fd_sc_hd__inv", "sky130_fd_sc_hd__clkinv")):
                assert source(cell["connections"]["A"][0])["type"].startswith(FLOPS), name
            else:
                assert kind.startswith(FLOPS), (name, kind)


def test_routed_clock_reaches_flops_through_the_tree(routed):
    """The clk port drives one clock buffer, and every flop's clock pin is on a clock-tree
    net behind it, neither the port itself nor an inverter."""
    clk = routed["ports"]["clk"]["bits"][0]
    driver = drivers(routed)
    loads = [cell for cell in routed["cells"].values()
             if any(bits == [clk] for pin, bits in cell["connections"].items()
                    if cell["port_directions"].get(pin) == "input")]
    assert len(loads) == 1 and loads[0]["type"].startswith("sky130_fd_sc_hd__clkbuf_"), loads
    flops = [cell for cell in routed["cells"].values() if cell["type"].startswith(FLOPS)]
    assert len(flops) == 53
    for flop in flops:
        pin = flop["connections"].get("CLK", flop["connections"].get("CLK_N"))
        cell = driver[pin[0]]
        assert cell["type"].startswith("sky130_fd_sc_hd__clkbuf_"), cell["type"]


def test_routed_subcircuit(routed):
    spice = (FLOW / "kniva_rotator.spice").read_text()
    lines = [" ".join(line.split()) for line in spice.replace("\n+", " ").splitlines()]
    head = [line for line in lines if line.startswith(".subckt")]
    assert head == [".subckt kniva_rotator " + " ".join(rotator_spice.PORTS)]
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) == len(routed["cells"])
    assert "XCLKBUF" not in [words[0] for words in instances] and " clk_i " not in spice
    kit = rotator_spice.kit_pins(KIT_SPICE.read_text())
    for words in instances:
        assert len(words) == len(kit[words[-1]]) + 2, words

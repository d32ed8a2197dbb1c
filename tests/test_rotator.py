# ==============================================================================================
# test_rotator.py  rotator RTL, synthesised netlist and SPICE generator
# ==============================================================================================
"""The expected waveforms come from the phase table, written here independently of the RTL."""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "kniva_rotator.sv"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_SPICE = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
sys.path.insert(0, str(ROOT / "tools"))
import rotator_spice  # noqa: E402

TICK, HALF = 12500, 6250  # ps
FRAME = 16 * TICK
S, H, D, W = range(4)
BITS = {"smp": 4, "rst": 4, "grp": 4, "trk": 4, "az": 1, "fb": 1, "held": 2, "hrng": 1, "valid": 1}
SIGNALS = [f"{name}{i}" if width > 1 else name for name, width in BITS.items() for i in range(width)]
RESET = {**{f"smp{k}": int(k == 0) for k in range(4)}, **{f"rst{k}": 1 for k in range(4)},
         **{f"grp{k}": 0 for k in range(4)}, **{f"trk{k}": 0 for k in range(4)},
         "az": 1, "fb": 1, "held0": 0, "held1": 0, "hrng": 0, "valid": 0}


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: this test can't run"
    return path


# ----------------------------------------------------------------------------------------------
# The RTL in Icarus
# ----------------------------------------------------------------------------------------------

def simulate(tmp_path, rst_n, rng, end):
    """Run the RTL with clk rising at every multiple of 12.5 ns (from 12.5 ns); rst_n and rng
    are [(time ps, value)], rst_n starting unknown and low from 1 ns. Returns
    {signal bit: [(time ps, value)]}, every change that Icarus printed."""
    events = [(1000, "rst_n", 0)] + [(t, "rst_n", v) for t, v in rst_n] + [(t, "rng", v) for t, v in rng]
    steps, now = [], 0
    for time, name, value in sorted(events):
        steps.append(f"    #{time - now} {name} = 1'b{value};")
        now = time
    watch = "\n".join(f'  always @({name}) $display("E %0t {name} %b", $time, {name});' for name in BITS)
    bench = tmp_path / "tb.sv"
    bench.write_text(f"""`timescale 1ps / 1ps
module tb;
  logic clk = 1'b0, rst_n = 1'bx, rng = 1'b0;
  logic [3:0] smp, rst, grp, trk;
  logic [1:0] held;
  logic az, fb, hrng, valid;
  kniva_rotator dut (.*);
  initial begin
    #{TICK};
    forever begin clk = 1'b1; #{HALF}; clk = 1'b0; #{HALF}; end
  end
  initial begin
{chr(10).join(steps)}
  end
{watch}
  initial begin #{end}; $finish; end
endmodule
""")
    image = tmp_path / "tb.vvp"
    subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", image, "-s", "tb", RTL, bench],
                   check=True, capture_output=True, text=True)
    done = subprocess.run([tool("vvp"), "-n", image], check=True, capture_output=True, text=True)
    waves = {name: [] for name in SIGNALS}
    for line in done.stdout.splitlines():
        if not line.startswith("E "):
            continue
        _, time, name, value = line.split()
        width = BITS[name]
        for i in range(width):
            bit = f"{name}{i}" if width > 1 else name
            level = value[width - 1 - i]
            level = int(level) if level in "01" else level
            if not waves[bit] or waves[bit][-1][1] != level:
                waves[bit].append((int(time), level))
    assert all(waves.values()), "Icarus printed no change for some output"
    return waves


def first_frame(release):
    """Frame 0 tick 0 for rst_n rising at `release` (not on a rising edge): rst_n is caught at
    the first rising edge after it, and frame 0 starts one tick later."""
    return (release // TICK + 1) * TICK + TICK


def level_at(changes, time):
    """The value of a stimulus [(time, value)] just before `time` (0 before its first change)."""
    value = 0
    for when, level in changes:
        if when < time:
            value = level
    return value


def expected(rst_n, rng, time):
    """Every output at `time` (ps) from the phase table, for the stimulus of simulate()."""
    resets = [(1000, None)]
    for when, level in rst_n:
        if level == 0:
            resets.append((when, None))
        else:
            resets[-1] = (resets[-1][0], when)
    start, release = [r for r in resets if r[0] <= time][-1]
    if release is None or time < first_frame(release):
        return dict(RESET)
    t0 = first_frame(release)
    n, half = (time - t0) // FRAME, ((time - t0) % FRAME) // HALF  # frame, half ticks in it

    def lo(k, frame):
        """rng as slice k's last D entry (tick 0 of a frame m <= frame with (m - k) mod 4 = 2)
        saw it; before any, as the last rising edge in reset saw it."""
        entries = [m for m in range(frame + 1) if (m - k) % 4 == D]
        return level_at(rng, t0 + entries[-1] * FRAME if entries else t0 - TICK)

    out, h = {}, (n - 1) % 4
    for k in range(4):
        state = (n - k) % 4
        # smp[0] and rst[2] come out of reset high, and stay high into frame 0
        out[f"smp{k}"] = int(state == S and (half >= 1 or n == 0))
        out[f"rst{k}"] = int(state == D and (1 <= half < 24 or n == 0 and half < 24))
        out[f"grp{k}"] = int(lo(k, n) and not (state == D and half < 17))
        out[f"trk{k}"] = int(state == H and 1 <= half < 8)
    out["az"] = int(1 <= half < 7 or n == 0 and half < 7)
    out["fb"] = int(half >= 9)
    out["held0"], out["held1"] = h & 1, h >> 1
    out["hrng"] = lo(h, n)
    out["valid"] = int(n >= 4 and half >= 20)
    return out


def expected_waves(rst_n, rng, end):
    times = sorted({*range(1000 // HALF * HALF + HALF, end + 1, HALF), 1000, *(t for t, v in rst_n if v == 0)})
    waves = {name: [] for name in SIGNALS}
    for time in times:
        for name, level in expected(rst_n, rng, time).items():
            if not waves[name] or waves[name][-1][1] != level:
                waves[name].append((time, level))
    return waves


def edges(wave, level):
    """Times at which a wave goes to `level`."""
    return [time for time, value in wave if value == level]


def check_against_table(waves, rst_n, rng, end):
    for name, wave in waves.items():
        times = [time for time, _ in wave]
        assert len(times) == len(set(times)), f"{name} changes twice at one time (a glitch): {wave}"
        assert all(value in (0, 1) for _, value in wave), f"{name} is unknown at some time: {wave}"
    want = expected_waves(rst_n, rng, end)
    for name in SIGNALS:
        assert waves[name] == want[name], f"{name}: RTL {waves[name]}\n table {want[name]}"


RELEASE = 181250  # the benches' timing contract: frame 0 tick 0 at 200 ns
T0 = 200000


def test_frame_0_starts_at_200_ns():
    assert first_frame(RELEASE) == T0
    assert first_frame(RELEASE + 200000) == T0 + 200000


def test_phase_table_after_reset(tmp_path):
    rst_n = [(RELEASE, 1)]
    # rng high through reset, then changing mid-frame (never at a rising edge)
    rng = [(0, 1)] + [(T0 + n * FRAME + 53125, v) for n, v in enumerate([0, 1, 1, 0, 1, 0, 0, 1, 0, 1])]
    end = T0 + 12 * FRAME
    waves = simulate(tmp_path, rst_n, rng, end)
    check_against_table(waves, rst_n, rng, end)
    # known answers, read straight off the table
    assert edges(waves["fb"], 0)[0] == T0                   # fb breaks at frame 0 tick 0
    assert edges(waves["trk3"], 1)[0] == T0 + HALF          # slice 3 is in H in frame 0
    assert edges(waves["smp1"], 1)[0] == T0 + FRAME + HALF  # slice 1 samples in frame 1
    assert edges(waves["smp0"], 0)[0] == T0 + FRAME         # slice 0 leaves S at the frame edge
    assert edges(waves["rst2"], 0)[0] == T0 + 12 * TICK     # slice 2 is in D in frame 0
    assert edges(waves["valid"], 1)[0] == T0 + 4 * FRAME + 10 * TICK
    # az breaks before trk breaks before fb makes, each half a tick apart, in every frame
    for n in range(12):
        frame = T0 + n * FRAME
        az_break = [t for t in edges(waves["az"], 0) if frame <= t < frame + FRAME]
        trk_break = [t for k in range(4) for t in edges(waves[f"trk{k}"], 0) if frame <= t < frame + FRAME]
        fb_make = [t for t in edges(waves["fb"], 1) if frame <= t < frame + FRAME]
        assert len(az_break) == len(trk_break) == len(fb_make) == 1, f"frame {n}"
        assert az_break[0] + HALF <= trk_break[0] and trk_break[0] + HALF <= fb_make[0], f"frame {n}"
        assert (az_break[0], trk_break[0], fb_make[0]) == (frame + 7 * HALF, frame + 8 * HALF, frame + 9 * HALF)


def test_reset_values_and_asynchronous_assert(tmp_path):
    hit = T0 + 3 * FRAME + 53125  # mid-frame, between clock edges
    rst_n = [(RELEASE, 1), (hit, 0), (RELEASE + 5 * FRAME, 1)]
    rng = [(T0 + 40000, 1), (T0 + 2 * FRAME + 90000, 0)]
    end = T0 + 12 * FRAME
    waves = simulate(tmp_path, rst_n, rng, end)
    check_against_table(waves, rst_n, rng, end)
    for name in SIGNALS:  # in reset from 1 ns, and again from the very instant rst_n falls
        assert level_at(waves[name], 1001) == RESET[name], name
        assert level_at(waves[name], hit + 1) == RESET[name], name
        assert level_at(waves[name], T0 + 5 * FRAME - 1) == RESET[name], name
    # the run that follows starts as the first one did: frame 0 at 200 ns past a frame edge
    assert edges(waves["fb"], 0)[-8] == T0 + 5 * FRAME


def test_rng_acts_two_frames_later(tmp_path):
    rst_n = [(RELEASE, 1)]
    rng = [(T0 + 60000, 1)]  # low range asked in frame 0: slice 3 enters D next (frame 1)
    end = T0 + 7 * FRAME
    waves = simulate(tmp_path, rst_n, rng, end)
    check_against_table(waves, rst_n, rng, end)
    # each slice's group joins at 8.5 of its D frame: slice 3 in frame 1, 0 in 2, 1 in 3, 2 in 4
    for k, frame in ((3, 1), (0, 2), (1, 3), (2, 4)):
        assert edges(waves[f"grp{k}"], 1)[0] == T0 + frame * FRAME + 17 * HALF, k
    # slice 3 samples on the low range in frame 3, presented in frame 4
    held = lambda n: 2 * level_at(waves["held1"], T0 + n * FRAME + HALF) + level_at(waves["held0"], T0 + n * FRAME + HALF)
    hrng = lambda n: level_at(waves["hrng"], T0 + n * FRAME + HALF)
    assert [held(n) for n in range(6)] == [3, 0, 1, 2, 3, 0]
    assert [hrng(n) for n in range(6)] == [0, 0, 0, 0, 1, 1]


def test_rng_held_through_reset_acts_from_the_first_sample(tmp_path):
    rst_n = [(RELEASE, 1)]
    rng = [(500, 1)]
    end = T0 + 3 * FRAME
    waves = simulate(tmp_path, rst_n, rng, end)
    check_against_table(waves, rst_n, rng, end)
    for k in (0, 1, 3):  # slices not in D take their range at frame 0 tick 0
        assert edges(waves[f"grp{k}"], 1)[0] == T0, k
    assert edges(waves["grp2"], 1) == [T0 + 17 * HALF]  # slice 2 is in D in frame 0
    assert level_at(waves["hrng"], T0 + FRAME + HALF) == 1  # slice 0's first sample, low range


def test_table_model_catches_a_late_edge():
    """The comparison is tight: a trk break moved by half a tick is a different wave."""
    rst_n, rng = [(RELEASE, 1)], []
    want = expected_waves(rst_n, rng, T0 + 2 * FRAME)
    moved = [(t + HALF if v == 0 and t > T0 else t, v) for t, v in want["trk3"]]
    assert moved != want["trk3"]
    assert edges(want["trk3"], 0)[1] == T0 + 4 * TICK


# ----------------------------------------------------------------------------------------------
# The synthesised netlist
# ----------------------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def synthesised(tmp_path_factory):
    out = tmp_path_factory.mktemp("synth")
    env = dict(os.environ, TMPDIR="/tmp", ROTATOR_OUT=str(out), PDK_ROOT=str(PDK_ROOT))
    subprocess.run([tool("yosys"), "-q", "-c", "tools/synth_rotator.tcl"], cwd=ROOT, env=env,
                   check=True, capture_output=True, text=True)
    spice = out / "kniva_rotator.spice"
    rotator_spice.write(out / "kniva_rotator.json", KIT_SPICE, spice)
    return json.loads((out / "kniva_rotator.json").read_text()), spice.read_text()


def test_synthesis_on_a_dumb_terminal_and_a_long_scratch_path(tmp_path):
    """TERM dumb, as in CI, and a scratch path that puts ABC's command line over 80 columns:
    the synthesis ends in seconds and starts one yosys-abc for each of its two ABC runs."""
    tmp = tmp_path / ("scratch_" + "x" * 80)
    tmp.mkdir()
    env = dict(os.environ, TERM="dumb", TMPDIR=str(tmp), ROTATOR_OUT=str(tmp_path),
               PDK_ROOT=str(PDK_ROOT))
    subprocess.run([tool("yosys"), "-q", "-l", str(tmp_path / "synth.log"), "-c",
                    "tools/synth_rotator.tcl"], cwd=ROOT, env=env, check=True,
                   capture_output=True, text=True, timeout=120)
    log = (tmp_path / "synth.log").read_text()
    assert log.count('ABC command line "source <abc-temp-dir>/abc.script"') == 2
    assert "YOSYS_ABC_DONE" not in log


def test_every_output_leaves_a_flop_through_a_buffer(synthesised):
    netlist, _ = synthesised
    top = netlist["modules"]["kniva_rotator"]
    driver = {}
    for name, cell in top["cells"].items():
        for pin, bits in cell["connections"].items():
            if cell["port_directions"].get(pin) == "output":
                driver[bits[0]] = cell
    flops = [cell for cell in top["cells"].values() if "__df" in cell["type"] or "__edf" in cell["type"]]
    assert len(flops) == 53
    clocks = {cell["connections"].get("CLK", cell["connections"].get("CLK_N"))[0] for cell in flops}
    assert clocks == {top["ports"]["clk"]["bits"][0]}  # no gated or inverted clock
    rising = lambda cell: cell["type"].startswith(("sky130_fd_sc_hd__dfr", "sky130_fd_sc_hd__dfs", "sky130_fd_sc_hd__edf")) \
        and "CLK" in cell["connections"]
    falling = lambda cell: "CLK_N" in cell["connections"]
    for name, port in top["ports"].items():
        if port["direction"] != "output":
            continue
        for bit in port["bits"]:
            buffer = driver[bit]
            assert buffer["type"] == "sky130_fd_sc_hd__buf_2", name
            source = driver[buffer["connections"]["A"][0]]
            if source["type"].startswith(("sky130_fd_sc_hd__xor2", "sky130_fd_sc_hd__xnor2")):
                halves = [driver[source["connections"][pin][0]] for pin in ("A", "B")]
                assert sorted(map(rising, halves)) == [False, True], name
                assert sorted(map(falling, halves)) == [False, True], name
            elif source["type"].startswith(("sky130_fd_sc_hd__clkinv", "sky130_fd_sc_hd__inv")):
                assert driver[source["connections"]["A"][0]] in flops, name
            else:
                assert source in flops, name


def test_subcircuit_ports_and_cells(synthesised):
    _, spice = synthesised
    lines = [" ".join(line.split()) for line in spice.replace("\n+", " ").splitlines()]
    head = [line for line in lines if line.startswith(".subckt")]
    assert head == [".subckt kniva_rotator clk rst_n rng smp0 smp1 smp2 smp3 rst0 rst1 rst2 rst3 "
                    "grp0 grp1 grp2 grp3 trk0 trk1 trk2 trk3 az fb held1 held0 hrng valid vddd vssd"]
    kit = rotator_spice.kit_pins(KIT_SPICE.read_text())
    instances = [line.split() for line in lines if line.startswith("X")]
    assert len(instances) > 53
    for words in instances:
        assert len(words) == len(kit[words[-1]]) + 2, words
    assert ".include" not in spice and "sky130_fd_sc_hd__buf_2 A VGND" not in spice
    # every node starts with a letter: a bare number is a SPICE node number, and 0 is ground
    assert not [words for words in instances if any(not node[0].isalpha() for node in words[1:-1])]


# ----------------------------------------------------------------------------------------------
# The generator on small netlists
# ----------------------------------------------------------------------------------------------

def small_netlist(cells):
    """A kniva_rotator netlist with the channel's ports (bits 2 ...) and the given cells."""
    ports, bit = {}, 2
    for name, width in [("clk", 1), ("rst_n", 1), ("rng", 1)] + list(BITS.items()):
        ports[name] = {"direction": "input" if name in ("clk", "rst_n", "rng") else "output",
                       "bits": list(range(bit, bit + width))}
        bit += width
    return {"modules": {"kniva_rotator": {"ports": ports, "cells": cells, "netnames": {
        "tick": {"hide_name": 0, "bits": [100, 101]}, "$auto$x": {"hide_name": 1, "bits": [102]}}}}}


FLOP = {"type": "sky130_fd_sc_hd__dfrtp_1",
        "port_directions": {"CLK": "input", "D": "input", "RESET_B": "input", "Q": "output"},
        "connections": {"CLK": [2], "D": [4], "RESET_B": [3], "Q": [100]}}
BUFFER = {"type": "sky130_fd_sc_hd__buf_2", "port_directions": {"A": "input", "X": "output"},
          "connections": {"A": [102], "X": [5]}}


def test_generator_follows_the_kits_pin_order():
    kit = rotator_spice.kit_pins(KIT_SPICE.read_text())
    assert kit["sky130_fd_sc_hd__dfrtp_1"] == "CLK D RESET_B VGND VNB VPB VPWR Q".split()
    lines = rotator_spice.subckt(small_netlist({"$u1": FLOP, "$u2": BUFFER}), kit)
    assert lines == ["Xu1 clk_i rng rst_n vssd vssd vddd vddd tick_0 sky130_fd_sc_hd__dfrtp_1",
                     "Xu2 n102 vssd vssd vddd vddd smp0 sky130_fd_sc_hd__buf_2",
                     "XCLKBUF clk vssd vssd vddd vddd clk_i sky130_fd_sc_hd__clkbuf_16"]
    # the order is the kit's, whatever the JSON's: a kit with Q first puts tick_0 first
    turned = {**kit, "sky130_fd_sc_hd__dfrtp_1": "Q VPWR VPB VNB VGND RESET_B D CLK".split()}
    assert rotator_spice.subckt(small_netlist({"$u1": FLOP}), turned) == \
        ["Xu1 tick_0 vddd vddd vssd vssd rst_n rng clk_i sky130_fd_sc_hd__dfrtp_1", "XCLKBUF clk vssd vssd vddd vddd clk_i sky130_fd_sc_hd__clkbuf_16"]


def test_generator_never_names_a_net_0():
    """Yosys's enumerated names (_0_, _40_) are public; as bare numbers they would be SPICE node
    numbers, and _0_ would be ground."""
    kit = rotator_spice.kit_pins(KIT_SPICE.read_text())
    netlist = small_netlist({"$u1": FLOP})
    netlist["modules"]["kniva_rotator"]["netnames"] = {"_0_": {"hide_name": 0, "bits": [100]},
                                                       "_40_": {"hide_name": 0, "bits": [102]}}
    assert rotator_spice.subckt(netlist, kit) == ["Xu1 clk_i rng rst_n vssd vssd vddd vddd n100 sky130_fd_sc_hd__dfrtp_1",
                                                  "XCLKBUF clk vssd vssd vddd vddd clk_i sky130_fd_sc_hd__clkbuf_16"]


@pytest.mark.parametrize("change, complaint", [
    (lambda n: n["modules"]["kniva_rotator"]["cells"]["$u1"].update(type="sky130_fd_sc_hd__dfxyz_1"), "lacks"),
    (lambda n: n["modules"]["kniva_rotator"]["cells"]["$u1"]["connections"].pop("D"), "not connected"),
    (lambda n: n["modules"]["kniva_rotator"]["cells"]["$u1"]["connections"].update(D=["x"]), "undefined"),
    (lambda n: n["modules"]["kniva_rotator"]["cells"]["$u1"]["connections"].update(E=[4]), "lacks"),
    (lambda n: n["modules"]["kniva_rotator"]["cells"]["$u1"]["connections"].update(D=[999]), "no net"),
    (lambda n: n["modules"]["kniva_rotator"]["ports"].pop("valid"), "not the channel's"),
    (lambda n: n["modules"].pop("kniva_rotator"), "no module"),
])
def test_generator_refuses_a_garbled_netlist(change, complaint):
    kit = rotator_spice.kit_pins(KIT_SPICE.read_text())
    netlist = small_netlist({"$u1": json.loads(json.dumps(FLOP))})
    change(netlist)
    with pytest.raises(rotator_spice.NetlistError, match=complaint):
        rotator_spice.subckt(netlist, kit)


def test_generator_fails_on_missing_or_broken_files(tmp_path):
    good = tmp_path / "good.json"
    good.write_text(json.dumps(small_netlist({"$u1": FLOP})))
    broken = tmp_path / "broken.json"
    broken.write_text('{"modules": {')
    empty_kit = tmp_path / "kit.spice"
    empty_kit.write_text("* no cells\n")
    for source, kit in ((tmp_path / "absent.json", KIT_SPICE), (broken, KIT_SPICE), (good, empty_kit),
                        (good, tmp_path / "absent.spice")):
        out = tmp_path / "out.spice"
        done = subprocess.run([sys.executable, ROOT / "tools/rotator_spice.py", source, kit, out],
                              capture_output=True, text=True)
        assert done.returncode == 1 and "rotator_spice:" in done.stderr, (source, kit)
        assert not out.exists()
    done = subprocess.run([sys.executable, ROOT / "tools/rotator_spice.py", good, KIT_SPICE, tmp_path / "out.spice"],
                          capture_output=True, text=True)
    assert done.returncode == 0 and (tmp_path / "out.spice").read_text().count("\nX") == 2


def test_generator_buffers_the_clock():
    """Every flop's clock pin is on the clkbuf_16's output, nothing else is, and a kit without
    that cell (or with other pins on it) stops the generator."""
    kit = rotator_spice.kit_pins(KIT_SPICE.read_text())
    lines = rotator_spice.subckt(small_netlist({"$u1": FLOP, "$u2": BUFFER}), kit)
    assert [line.split()[0] for line in lines if " clk_i " in line] == ["Xu1", "XCLKBUF"]
    assert lines[-1].split()[1] == "clk" and lines[-1].split()[-2] == "clk_i"
    lacking = {name: pins for name, pins in kit.items() if name != "sky130_fd_sc_hd__clkbuf_16"}
    with pytest.raises(rotator_spice.NetlistError, match="lacks sky130_fd_sc_hd__clkbuf_16"):
        rotator_spice.subckt(small_netlist({"$u1": FLOP}), lacking)
    odd = {**kit, "sky130_fd_sc_hd__clkbuf_16": "A B VGND VNB VPB VPWR X".split()}
    with pytest.raises(rotator_spice.NetlistError, match="has pins"):
        rotator_spice.subckt(small_netlist({"$u1": FLOP}), odd)


# ----------------------------------------------------------------------------------------------
# The generator on the flow's routed netlist
# ----------------------------------------------------------------------------------------------

CLOCK_TREE = {"type": "sky130_fd_sc_hd__clkbuf_8", "port_directions": {"A": "input", "X": "output"},
              "connections": {"A": [2], "X": [103]}}


def test_flow_netlist_keeps_its_own_clock_tree():
    """--flow adds no clock buffer: each flop keeps the tree's net that the flow gave it, and
    one left on the port stays on clk."""
    kit = rotator_spice.kit_pins(KIT_SPICE.read_text())
    leaf = json.loads(json.dumps(FLOP))
    leaf["connections"]["CLK"] = [103]
    netlist = small_netlist({"$u1": leaf, "$u2": BUFFER, "$u3": CLOCK_TREE, "$u4": json.loads(json.dumps(FLOP))})
    netlist["modules"]["kniva_rotator"]["netnames"]["clknet_leaf"] = {"hide_name": 0, "bits": [103]}
    lines = rotator_spice.subckt(netlist, kit, flow=True)
    assert lines == ["Xu1 clknet_leaf rng rst_n vssd vssd vddd vddd tick_0 sky130_fd_sc_hd__dfrtp_1",
                     "Xu2 n102 vssd vssd vddd vddd smp0 sky130_fd_sc_hd__buf_2",
                     "Xu3 clk vssd vssd vddd vddd clknet_leaf sky130_fd_sc_hd__clkbuf_8",
                     "Xu4 clk rng rst_n vssd vssd vddd vddd tick_0 sky130_fd_sc_hd__dfrtp_1"]
    # the same netlist from synthesis gets the buffer, and its flops move onto clk_i
    plain = rotator_spice.subckt(netlist, kit)
    assert plain[-1].startswith("XCLKBUF clk ") and plain[3].split()[1] == "clk_i"


def test_flow_option_on_the_command_line(tmp_path):
    source = tmp_path / "flow.json"
    netlist = small_netlist({"$u1": FLOP, "$u3": CLOCK_TREE})
    netlist["modules"]["kniva_rotator"]["netnames"]["clknet_leaf"] = {"hide_name": 0, "bits": [103]}
    source.write_text(json.dumps(netlist))
    out = tmp_path / "flow.spice"
    done = subprocess.run([sys.executable, ROOT / "tools/rotator_spice.py", "--flow", source, KIT_SPICE, out],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "routed by the OpenROAD flow" in text and "XCLKBUF" not in text and " clk_i " not in text
    assert text.count("\nX") == 2
    empty = tmp_path / "empty.json"
    empty.write_text(json.dumps(small_netlist({})))
    done = subprocess.run([sys.executable, ROOT / "tools/rotator_spice.py", "--flow", empty, KIT_SPICE,
                           tmp_path / "empty.spice"], capture_output=True, text=True)
    assert done.returncode == 1 and "no cells" in done.stderr
    done = subprocess.run([sys.executable, ROOT / "tools/rotator_spice.py", "--flow", source, KIT_SPICE],
                          capture_output=True, text=True)
    assert done.returncode == 2

# ==============================================================================================
# test_phases.py  phase table and edge count of the supply bench
# ==============================================================================================
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frames as fr  # noqa: E402
import phases  # noqa: E402
import post  # noqa: E402

STEP = 1e-10
FRAMES = 4                 # the supply bench: reset, then frames 0-3
DELAY = 0.8e-9             # clock edge to output edge of a healthy run
NS = 1e-9


# ----------------------------------------------------------------------------------------------
# A run that follows the table
# ----------------------------------------------------------------------------------------------
def table_wave(lo=1, frames=FRAMES, delay=DELAY, vdd=1.8, moved=None):
    """Phase lines on a 0.1 ns grid from reset to the end of the frames, each edge `delay` after
    its clock edge with a 100 ps ramp. moved: {signal: {edge index: extra delay}}."""
    t = np.arange(0, round(fr.frame_start(frames) / STEP) + 1) * STEP
    wave = {"time": t}
    start = phases.reset_levels()
    for name, edges in phases.expected_edges(frames, lo).items():
        v = np.full_like(t, vdd * start[name])
        for i, (te, level) in enumerate(edges):
            at = te + delay + (moved or {}).get(name, {}).get(i, 0.0)
            ramp = np.clip((t - at) / 100e-12, 0, 1)
            v = v + (vdd * level - v) * ramp * (t >= at)
        wave[name] = v
    return wave


def off(wave, lo=1, frames=FRAMES):
    return phases.count_off(wave, lo, frames)


# ----------------------------------------------------------------------------------------------
# The table
# ----------------------------------------------------------------------------------------------
def edge_times(name, lo=1):
    return [(round(t / NS, 4), level) for t, level in phases.expected_edges(FRAMES, lo)[name]]


def test_table_out_of_reset():
    """Frame 0: smp0, rst2 and az stay closed from reset; fb and the other rst open at tick 0."""
    assert edge_times("smp0") == [(400, 0)]
    assert edge_times("smp1") == [(406.25, 1), (600, 0)]
    assert edge_times("smp3") == [(806.25, 1)]
    assert edge_times("rst2") == [(350, 0)]
    assert edge_times("rst0") == [(200, 0), (606.25, 1), (750, 0)]
    assert edge_times("az")[:3] == [(243.75, 0), (406.25, 1), (443.75, 0)]
    assert edge_times("fb")[:3] == [(200, 0), (256.25, 1), (400, 0)]
    assert edge_times("trk3")[:2] == [(206.25, 1), (250, 0)]
    assert edge_times("held1") == [(200, 1), (400, 0), (800, 1)]
    assert edge_times("held0") == [(200, 1), (400, 0), (600, 1), (800, 0)]
    assert edge_times("valid") == []


def test_table_ranges():
    """Low range: grp low in D from 0 to 8.5 only (slice 2 rejoins at 306.25 ns in frame 0);
    high range: grp and hrng never move."""
    assert edge_times("grp2") == [(306.25, 1)]
    assert edge_times("grp0") == [(200, 1), (600, 0), (706.25, 1)]
    assert edge_times("hrng") == [(200, 1)]
    assert all(edge_times(f"grp{k}", lo=0) == [] for k in range(4))
    assert edge_times("hrng", lo=0) == []


def test_table_valid_from_frame_4():
    edges = phases.expected_edges(6, 1)["valid"]
    assert [(round(t / NS, 4), lv) for t, lv in edges] == [(1125, 1), (1200, 0), (1325, 1)]


def test_table_phase_order_every_frame():
    """az breaks before trk, and fb makes after it, by half a tick, in every frame."""
    e = phases.expected_edges(8, 1)
    for n in range(8):
        s = fr.frame_start(n)
        az_off = [t for t, lv in e["az"] if lv == 0 and s <= t < s + fr.TF]
        trk_off = [t for k in range(4) for t, lv in e[f"trk{k}"] if lv == 0 and s <= t < s + fr.TF]
        fb_on = [t for t, lv in e["fb"] if lv == 1 and s <= t < s + fr.TF]
        assert len(az_off) == len(trk_off) == len(fb_on) == 1, n
        assert trk_off[0] - az_off[0] == pytest.approx(6.25 * NS)
        assert fb_on[0] - trk_off[0] == pytest.approx(6.25 * NS)


# ----------------------------------------------------------------------------------------------
# Counting
# ----------------------------------------------------------------------------------------------
def test_healthy_run_counts_nothing():
    per, total = off(table_wave())
    assert total == 0 and set(per) == set(phases.SIGNALS)
    assert off(table_wave(lo=0), lo=0)[1] == 0


def test_late_edge_within_window():
    assert off(table_wave(delay=2.5e-9))[1] == 0


def test_late_edge_past_window_counts_two():
    """One rst1 edge 3.5 ns late: its expected edge is missed and the actual one is unmatched."""
    per, total = off(table_wave(moved={"rst1": {1: 3.5e-9}}))
    assert per["rst1"] == 2 and total == 2


def test_early_edge_counts():
    per, total = off(table_wave(delay=-1e-9))
    assert total == 2 * sum(len(e) for e in phases.expected_edges(FRAMES, 1).values())


def test_tick_slip_counts():
    """held1 a whole tick late in frame 3: what a slipped tick counter gives."""
    w = table_wave(moved={"held1": {2: fr.TICK}})
    per, total = off(w)
    assert per["held1"] == 2 and total == 2


def test_wrong_slice_counts():
    """held showing slice 3 where the table has slice 2 (held0 high in frame 3)."""
    w = table_wave()
    s = fr.frame_start(3)
    w["held0"][w["time"] >= s] = 1.8
    per, total = off(w)
    assert per["held0"] == 1 and total == 1


def test_glitch_counts_two():
    w = table_wave()
    i = int(round((fr.frame_start(2) + 100e-9) / STEP))
    w["trk0"][i:i + 5] = 1.8
    per, total = off(w)
    assert per["trk0"] == 2 and total == 2


def test_stuck_line_and_wrong_reset_level():
    w = table_wave()
    w["fb"][:] = 1.8                                  # stuck closed from reset
    w["grp1"][:] = np.where(w["time"] < fr.T0 + 5e-9, 1.8, w["grp1"])   # closed in reset
    per, total = off(w)
    assert per["fb"] == len(phases.expected_edges(FRAMES, 1)["fb"])
    assert per["grp1"] == 2                           # wrong start, its rise missed
    assert total == per["fb"] + 2


def test_short_or_dead_run_fails():
    w = table_wave(frames=3)
    with pytest.raises(ValueError, match="the table needs"):
        off(w)
    w = table_wave(vdd=0.6)
    with pytest.raises(ValueError, match="no phase line exceeds"):
        off(w)


# ----------------------------------------------------------------------------------------------
# The bench's measurement
# ----------------------------------------------------------------------------------------------
PORTS = ("held1", "held0", "hrng", "valid")      # the channel's pins; the rest are inner nets


def write_phases(path, wave, header=None):
    names = header or ["time"] + [f"v({n})" if n in PORTS else f"v(xdut.{n})"
                                  for n in phases.SIGNALS]
    cols = ["time"] + list(phases.SIGNALS)
    data = np.column_stack([wave[c] for c in cols])
    with open(path, "w") as f:
        f.write(" " + "".join(f"{c:<16s}" for c in names) + "\n")
        np.savetxt(f, data, fmt=" %.8e ")


def test_supply_measure(tmp_path):
    write_phases(tmp_path / "phases.txt", table_wave())
    assert post.measure("supply", str(tmp_path)) == {"edges_off": 0}
    write_phases(tmp_path / "phases.txt", table_wave(moved={"az": {0: 6.25e-9}}))
    assert post.measure("supply", str(tmp_path)) == {"edges_off_az": 2, "edges_off": 2}


def test_supply_measure_bad_inputs(tmp_path):
    w = table_wave()
    header = ["time"] + [f"v(xdut.{n})" for n in phases.SIGNALS]
    header[header.index("v(xdut.fb)")] = "v(xdut.fbx)"
    write_phases(tmp_path / "phases.txt", w, header)
    with pytest.raises(post.MeasError, match="missing column.*fb"):
        post.measure("supply", str(tmp_path))
    (tmp_path / "phases.txt").unlink()
    with pytest.raises(post.MeasError, match="phases.txt: cannot read"):
        post.measure("supply", str(tmp_path))
    write_phases(tmp_path / "phases.txt", table_wave(frames=2))
    with pytest.raises(post.MeasError, match="the table needs"):
        post.measure("supply", str(tmp_path))


# ----------------------------------------------------------------------------------------------
# The kit-cell rotator bench
# ----------------------------------------------------------------------------------------------
def test_edge_delays_known_answer():
    """Every edge 0.8 ns after its clock edge; one az edge 1.9 ns: the crossing is mid-ramp."""
    ramp = 50e-12
    delays = phases.edge_delays(table_wave(), 1, FRAMES)
    assert len(delays) == sum(len(e) for e in phases.expected_edges(FRAMES, 1).values())
    assert min(delays) == pytest.approx(DELAY + ramp, abs=5e-12)
    assert max(delays) == pytest.approx(DELAY + ramp, abs=5e-12)
    late = phases.edge_delays(table_wave(moved={"az": {1: 1.1e-9}}), 1, FRAMES)
    assert max(late) == pytest.approx(1.9e-9 + ramp, abs=5e-12)
    assert min(late) == pytest.approx(DELAY + ramp, abs=5e-12)


def test_edge_delays_leave_out_edges_off_the_table():
    moved = table_wave(moved={"rst1": {1: 3.5e-9}})
    assert len(phases.edge_delays(moved, 1, FRAMES)) == len(phases.edge_delays(table_wave(), 1, FRAMES)) - 1


def test_rotator_kit_measure(tmp_path):
    frames = post.ROTATOR_KIT_FRAMES
    write_phases(tmp_path / "phases.txt", table_wave(frames=frames))
    figs = post.measure("rotator_kit", str(tmp_path))
    assert figs["edges_off"] == 0
    assert figs["edges_matched"] == sum(len(e) for e in phases.expected_edges(frames, 1).values())
    assert figs["delay_max_ns"] == pytest.approx(0.85, abs=0.01)
    slipped = table_wave(frames=frames, moved={"held1": {4: fr.TICK}})
    write_phases(tmp_path / "phases.txt", slipped)
    figs = post.measure("rotator_kit", str(tmp_path))
    assert figs["edges_off_held1"] == 2 and figs["edges_off"] == 2


def test_rotator_kit_measure_bad_inputs(tmp_path):
    write_phases(tmp_path / "phases.txt", table_wave(frames=FRAMES))
    with pytest.raises(post.MeasError, match="the table needs"):
        post.measure("rotator_kit", str(tmp_path))
    write_phases(tmp_path / "phases.txt", table_wave(frames=post.ROTATOR_KIT_FRAMES, vdd=0.5))
    with pytest.raises(post.MeasError, match="no phase line exceeds"):
        post.measure("rotator_kit", str(tmp_path))

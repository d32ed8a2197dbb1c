# ==============================================================================================
# test_model.py  model bench post-processing and the channel model
# ==============================================================================================
import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frames as fr  # noqa: E402
import model as mb  # noqa: E402

THETA = np.array([0.025, 0.004, 1.98e12, 0.1241e12, -6e-4, 2e-4, 5e-4])


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------------------------
# Block fit
# ----------------------------------------------------------------------------------------------
def block_data(theta):
    """Held outputs of the block schedule under the model, each previous presentation the one
    before it (the frames without a slice hold it)."""
    samples = mb.block_samples(mb.block_schedule())
    held, prev, last = [], [], fr.VREF
    for smp in samples:
        v = mb.predict(theta, [smp], [last])[0]
        held.append(v)
        prev.append(last)
        last = v
    return samples, np.array(held), np.array(prev)


def test_fit_recovers_known_parameters():
    samples, held, prev = block_data(THETA)
    theta, resid = mb.fit_block(samples, held, prev)
    assert np.max(np.abs(resid)) < 1e-6
    assert theta[0:2] == pytest.approx(THETA[0:2], abs=2e-6)
    assert theta[2:4] == pytest.approx(THETA[2:4], rel=1e-5)
    assert theta[4:6] == pytest.approx(THETA[4:6], abs=2e-6)
    assert theta[6] == pytest.approx(THETA[6], abs=2e-6)


def test_fit_sees_the_sign_of_the_share():
    flipped = THETA.copy()
    flipped[4] = -flipped[4]
    samples, held, prev = block_data(flipped)
    theta, _ = mb.fit_block(samples, held, prev)
    assert theta[4] == pytest.approx(6e-4, abs=2e-6)


def test_fit_needs_enough_samples():
    samples, held, prev = block_data(THETA)
    with pytest.raises(mb.BenchError):
        mb.fit_block(samples[:5], held[:5], prev[:5])
    with pytest.raises(mb.BenchError):
        mb.fit_block(samples, held[:-1], prev)


def test_block_schedule_reads_each_share():
    samples = mb.block_samples(mb.block_schedule())
    assert all(n >= mb.BLOCK_FIT_FROM for n, *_ in samples)
    # B after a high-range FS on both ranges, and after a low-range FS on the high range
    cases = {(rng, r_prev) for n, k, rng, q, q_prev, r_prev in samples if k == 1 and q_prev > 0}
    assert cases == {("low", "high"), ("high", "high"), ("high", "low")}


def test_block_phases_follow_each_slices_range():
    sched = mb.block_schedule()
    # slice 0 samples frame 16 on the low range, latched entering D in frame 14
    assert mb.slice_lo(sched, 0, 13) == 0
    assert mb.slice_lo(sched, 0, 14) == 1
    assert mb.slice_lo(sched, 0, 16) == 1
    # slice 1 samples frames 1, 5 and 9 low, 13 high
    assert mb.slice_lo(sched, 1, 0) == 1
    assert mb.slice_lo(sched, 1, 10) == 1
    assert mb.slice_lo(sched, 1, 11) == 0
    _, edges = mb.phase_edges(sched, 2, sched.n_frames + 1)
    grp0 = edges["grp0"]
    assert grp0[0] == (fr.frame_start(14) + 8.5 * fr.TICK, 1)


# ----------------------------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------------------------
def test_settle_tau_known_answer():
    t = np.arange(0, 150e-9, 0.1e-9)
    tau = 2.0e-9
    v = 1.2 - 0.75 * np.exp(-t / tau)
    assert mb.settle_tau(t, v, 0.0, t[-1]) == pytest.approx(tau, rel=0.01)
    v_fall = 0.45 + 0.75 * np.exp(-t / (2 * tau))
    assert mb.settle_tau(t, v_fall, 0.0, t[-1]) == pytest.approx(2 * tau, rel=0.01)


def test_settle_tau_small_step_fails():
    t = np.arange(0, 150e-9, 0.1e-9)
    with pytest.raises(mb.BenchError):
        mb.settle_tau(t, 0.45 + 0.01 * np.exp(-t / 2e-9), 0.0, t[-1])


# ----------------------------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------------------------
def waves(errors):
    """A channel and a model table over frames 4-6, out differing by errors[m] (V) in frame m."""
    t = np.arange(0, fr.frame_start(7), 0.1e-9)
    frame = np.floor((t - fr.T0) / fr.TF).astype(int)
    valid = (frame >= 4) & (((t - fr.T0) % fr.TF) >= 10 * fr.TICK)
    held = (frame - 1) % 4
    base = 0.45 + 0.1 * frame
    err = np.array([errors.get(int(m), 0.0) for m in frame])
    chan = {"time": t, "vout": base + err, "held1": 1.8 * (held // 2), "held0": 1.8 * (held % 2),
            "hrng": 0 * t, "valid": 1.8 * valid, "_path": "chan"}
    model = {"time": t, "out": base, "held": held.astype(float), "hrng": 0 * t,
             "valid": valid.astype(float), "_path": "model"}
    return chan, model


INSTANTS = [(m, fr.held_time(m - 1)) for m in (4, 5, 6)]


@pytest.mark.parametrize("errors, frame", [({4: 0.4e-3, 6: -0.8e-3}, 6),
                                           ({4: -0.8e-3, 6: 0.4e-3}, 4)])
def test_worst_error_either_order(errors, frame):
    chan, model = waves(errors)
    worst, where = mb.worst_error(chan, model, INSTANTS)
    assert worst == pytest.approx(0.1, rel=1e-6)
    assert where == frame


def test_worst_error_held_index_must_agree():
    chan, model = waves({})
    model["held"] = (model["held"] + 1) % 4
    with pytest.raises(mb.BenchError, match="held"):
        mb.worst_error(chan, model, INSTANTS)


def test_worst_error_needs_valid():
    chan, model = waves({})
    with pytest.raises(mb.BenchError, match="valid"):
        mb.worst_error(chan, model, [(4, fr.frame_start(4) + 5 * fr.TICK)])


# ----------------------------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------------------------
def test_read_table_good():
    w = mb.read_table(case("model_channel_ok.txt"), mb.CHANNEL_COLUMNS)
    assert w["vout"][-1] == pytest.approx(0.46)


@pytest.mark.parametrize("name", ["model_channel_garbled.txt", "model_channel_no_held0.txt",
                                  "model_channel_header_only.txt", "model_channel_nan.txt",
                                  "model_channel_missing.txt"])
def test_read_table_bad_fails(name):
    with pytest.raises(mb.BenchError):
        mb.read_table(case(name), mb.CHANNEL_COLUMNS)


def test_read_params():
    p = mb.read_params(case("model_params_ok.txt"))
    assert p["gain_hi"] == 1.9e12 and p["settle_tau"] == 2e-9
    with pytest.raises(mb.BenchError):
        mb.read_params(case("model_params_garbled.txt"))


def test_compare_missing_model_output_fails(tmp_path):
    shutil.copy(case("model_channel_ok.txt"), tmp_path / "channel.txt")
    with pytest.raises(mb.BenchError):
        mb.compare(str(tmp_path))


# ----------------------------------------------------------------------------------------------
# The model alone, in Icarus
# ----------------------------------------------------------------------------------------------
def run_model(tmp_path, params, charges, ranges_low=False, params_path=None):
    """Run kniva_channel_model on triangles of the given charges (C) per frame; returns the
    model's sample table."""
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not on PATH")
    sched = fr.Schedule("t", "low" if ranges_low else "high",
                        [q / fr.QFS["low" if ranges_low else "high"] for q in charges])
    (tmp_path / "stim.txt").write_text(mb.stimulus_text(sched))
    (tmp_path / "params.txt").write_text(params)
    (tmp_path / "rng.txt").write_text(f"0 {int(ranges_low)}\n")
    vvp = tmp_path / "m.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "model_tb", "-o", str(vvp),
                    os.path.join(ROOT, "benches", "model", "model_tb.sv"),
                    os.path.join(ROOT, "rtl", "kniva_channel_model.sv"),
                    os.path.join(ROOT, "rtl", "kniva_rotator.sv")], check=True)
    tstop = sched.tstop * 1e9
    params_path = params_path or tmp_path / "params.txt"
    r = subprocess.run(["vvp", "-n", str(vvp), f"+kniva_model={params_path}",
                        f"+stim={tmp_path / 'stim.txt'}", f"+rng={tmp_path / 'rng.txt'}",
                        f"+out={tmp_path / 'out.txt'}", f"+tstop={tstop:g}"],
                       capture_output=True, text=True)
    return r, tmp_path / "out.txt"


def held_at(path, n):
    w = mb.read_table(str(path), mb.MODEL_COLUMNS)
    return float(mb.at(w, "out", fr.held_time(n)))


PLAIN = "vref 0.45\ngain_hi 2.1e12\noffset_hi 0.02\nbuf_offset 0.003\nsettle_tau 2e-9\n"


def test_model_known_charge(tmp_path):
    q = 0.25e-12
    r, out = run_model(tmp_path, PLAIN, [0, 0, 0, 0, q, 0, 0, 0])
    assert r.returncode == 0, r.stdout + r.stderr
    assert held_at(out, 4) == pytest.approx(0.45 + 0.02 + 0.003 + 2.1e12 * q, abs=2e-6)
    assert held_at(out, 5) == pytest.approx(0.45 + 0.02 + 0.003, abs=2e-6)


def test_model_share_and_previous_presentation(tmp_path):
    q = 0.3e-12
    r, out = run_model(tmp_path, PLAIN + "mu_hi 0.01\naz_prev 0.002\n", [0, 0, 0, 0, q, 0, 0])
    assert r.returncode == 0, r.stdout + r.stderr
    v4 = 0.45 + 0.023 + 2.1e12 * 0.99 * q
    v3 = 0.45 + 0.023
    v4 += 0.002 * (v3 - 0.45)
    assert held_at(out, 4) == pytest.approx(v4, abs=2e-6)
    assert held_at(out, 5) == pytest.approx(v3 + 2.1e12 * 0.01 * q + 0.002 * (v4 - 0.45),
                                            abs=2e-6)


def test_model_low_range_and_one_slice(tmp_path):
    q = 4e-12
    params = "gain_lo 0.12e12\noffset_lo_s1 0.005\n"
    r, out = run_model(tmp_path, params, [0, 0, 0, 0, q, q, 0, 0], ranges_low=True)
    assert r.returncode == 0, r.stdout + r.stderr
    assert held_at(out, 4) == pytest.approx(0.45 + 0.12e12 * q, abs=2e-6)
    assert held_at(out, 5) == pytest.approx(0.455 + 0.12e12 * q, abs=2e-6)


@pytest.mark.parametrize("params", ["gain_hi 2e12\nbogus 1\n", "gain_hi two\n",
                                    "settle_tau_s2 1e-9\n"])
def test_model_bad_parameter_file_fails(tmp_path, params):
    r, _ = run_model(tmp_path, params, [0, 0, 0, 0, 0])
    assert r.returncode != 0 or "FATAL" in r.stdout + r.stderr


def test_model_missing_parameter_file_fails(tmp_path):
    r, _ = run_model(tmp_path, PLAIN, [0, 0, 0, 0, 0], params_path=tmp_path / "none.txt")
    assert r.returncode != 0 or "FATAL" in r.stdout + r.stderr

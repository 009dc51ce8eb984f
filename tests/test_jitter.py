import math

import numpy as np
import pytest

from model import jitter

T_REF = 4e-9
N = 16
T_RING = T_REF / N
F0 = N / T_REF
CHARGE = jitter.KICK_CHARGE
INJECTED = 110e-12
SPLIT = T_REF / 2 + 80e-12


def known_sensitivity(phase):
    """A made-up ISF in s/C, unequal in its two half cycles."""
    return 5e3 * np.sin(2 * np.pi * phase) + 1.5e3 * np.cos(4 * np.pi * phase) + 0.4e3


def synthetic_edges(plan, alpha=0.0, drop=None, offset=0.0):
    """Crossings of an injected ring whose kicks shift every later edge of their period by h * charge."""
    periods = max(kick["period"] for kick in plan) + 2
    edges = {node: ([], []) for node in jitter.RING_NODES}
    carried = 0.0
    for period in range(periods):
        start = jitter.T_FIRST + period * T_REF + INJECTED
        kicks = [kick for kick in plan if kick["period"] == period]
        steps = [(jitter.T_FIRST + period * T_REF + kick["offset"],
                  known_sensitivity(((kick["offset"] - INJECTED) / T_RING) % 1.0) * CHARGE) for kick in kicks]
        for index, node in enumerate(jitter.RING_NODES):
            for k in range(2 * N):
                t = start + k * T_RING / 2 + index * T_RING / 10
                shift = carried + sum(step for when, step in steps if when < t)
                if drop == (node, period, k):
                    continue
                edges[node][0].append(t + shift)
                edges[node][1].append(1 if k % 2 == 0 else -1)
        carried = alpha * (carried + sum(step for _, step in steps)) + (offset if kicks else 0.0)
    return {node: (np.array(times), np.array(directions)) for node, (times, directions) in edges.items()}


def test_isf_recovers_known_kicks():
    plan = jitter.kick_plan(T_REF)
    samples, floor, alpha = jitter.impulse_sensitivity(synthetic_edges(plan), plan, T_REF, INJECTED, SPLIT)
    assert len(samples) == jitter.KICKS
    assert floor < 1e-15
    assert abs(alpha) < 1e-6
    for sample in samples:
        expected = known_sensitivity(sample["phase"])
        assert sample["h"] == pytest.approx(expected, rel=0.02, abs=20.0)


def test_isf_sign_and_scale():
    plan = jitter.kick_plan(T_REF)
    samples, _, _ = jitter.impulse_sensitivity(synthetic_edges(plan), plan, T_REF, INJECTED, SPLIT)
    measured = np.array([s["h"] for s in samples])
    expected = np.array([known_sensitivity(s["phase"]) for s in samples])
    assert np.max(np.abs(measured - expected)) < 0.05 * np.max(np.abs(expected))
    assert np.max(np.abs(-measured - expected)) > np.max(np.abs(expected))
    assert np.max(np.abs(2 * measured - expected)) > 0.5 * np.max(np.abs(expected))


def test_isf_phases_cover_each_node():
    plan = jitter.kick_plan(T_REF)
    samples, _, _ = jitter.impulse_sensitivity(synthetic_edges(plan), plan, T_REF, INJECTED, SPLIT)
    for node in jitter.RING_NODES:
        phases = np.sort([s["phase"] for s in samples if s["node"] == node])
        assert phases.size == jitter.KICKS // len(jitter.RING_NODES)
        assert np.max(np.diff(np.concatenate([phases, phases[:1] + 1]))) < 1.5 / phases.size


def test_isf_carried_share():
    plan = jitter.kick_plan(T_REF)
    edges = synthetic_edges(plan, alpha=-0.35, offset=1e-12)
    samples, _, alpha = jitter.impulse_sensitivity(edges, plan, T_REF, INJECTED, SPLIT)
    assert alpha == pytest.approx(-0.35, abs=0.01)
    for sample in samples:
        assert sample["h"] == pytest.approx(known_sensitivity(sample["phase"]), rel=0.02, abs=20.0)


def test_isf_missing_edge_fails():
    plan = jitter.kick_plan(T_REF)
    edges = synthetic_edges(plan, drop=("ph3", plan[7]["period"], 12))
    with pytest.raises(jitter.EstimateError):
        jitter.impulse_sensitivity(edges, plan, T_REF, INJECTED, SPLIT)


def test_flat_phase_noise_gives_closed_form():
    f = np.geomspace(10e3, 100e6, 201)
    level = np.full_like(f, -100.0)
    expected = math.sqrt(2 * 1e-10 * (100e6 - 10e3)) / (2 * math.pi * 4e9)
    assert jitter.integrated_jitter(f, level, 4e9) == pytest.approx(expected, rel=1e-3)
    assert jitter.integrated_jitter(f, level + 6.0206, 4e9) == pytest.approx(2 * expected, rel=1e-3)


def test_noise_integral_rejects_bad_spectra():
    f = np.geomspace(10e3, 100e6, 201)
    with pytest.raises(jitter.EstimateError):
        jitter.integrated_jitter(f[10:], np.full(191, -100.0), 4e9)
    level = np.full_like(f, -100.0)
    level[5] = np.nan
    with pytest.raises(jitter.EstimateError):
        jitter.integrated_jitter(f, level, 4e9)


def test_injection_only_filtering_at_zero_gain():
    f = np.geomspace(10e3, 100e6, 7)
    theta = 2 * np.pi * f * T_REF / N
    average = (1 - np.exp(-1j * theta * N)) / (N * (1 - np.exp(-1j * theta)))
    expected = np.abs(1 - average) ** 2
    got = jitter.oscillator_transfer(f, 0.0, 0.0, 0.0, N, T_REF)
    assert np.allclose(got, expected, rtol=1e-9)
    assert got[0] == pytest.approx((np.pi * f[0] * T_REF * (N - 1) / N) ** 2, rel=1e-3)


def test_full_carry_is_free_running():
    f = np.geomspace(10e3, 100e6, 7)
    assert np.allclose(jitter.oscillator_transfer(f, 0.0, 0.0, 1.0, N, T_REF), 1.0, rtol=1e-9)


def test_loop_gain_moves_the_transfer():
    f = np.array([10e3, 20e3, 20e6])
    open_loop = jitter.oscillator_transfer(f, 0.0, 0.0, 0.0, N, T_REF)
    closed = jitter.oscillator_transfer(f, 0.0, 0.21, 0.0, N, T_REF)
    doubled = jitter.oscillator_transfer(f, 0.0, 0.42, 0.0, N, T_REF)
    assert open_loop[1] / open_loop[0] == pytest.approx(4.0, rel=1e-3)
    assert closed[1] / closed[0] == pytest.approx(16.0, rel=0.02)
    assert closed[0] < 0.01 * open_loop[0]
    assert doubled[0] == pytest.approx(closed[0] / 4, rel=0.05)
    reference = jitter.reference_transfer(f, 0.0, 0.0, N, T_REF)
    assert reference[0] == pytest.approx(1.0, rel=1e-6)
    peak = jitter.reference_transfer(np.array([0.5 / T_REF - 1e3]), 0.21, 0.0, N, T_REF)[0]
    peak_doubled = jitter.reference_transfer(np.array([0.5 / T_REF - 1e3]), 0.42, 0.0, N, T_REF)[0]
    assert peak > jitter.reference_transfer(np.array([0.5 / T_REF - 1e3]), 0.0, 0.0, N, T_REF)[0]
    assert peak_doubled > 1.2 * peak


def test_ring_spectrum_combines_bias_points():
    device = "n.xring.nst2n"
    points = [{device: {"low": 4.0, "high": 9.0, "flicker": 1.0}},
              {device: {"low": 0.0, "high": 1.0, "flicker": 9.0}}]
    white, flicker = jitter.ring_spectrum(points)
    assert white["ring"] == pytest.approx(1.0 + 5.0 - 4.0)
    assert flicker["ring"] == pytest.approx(4.0)


def noise_table(path, scale=1.0, garble=False):
    names = ["frequency", "inoise_spectrum", "onoise_n.xring.nst2n", "onoise_n.xring.nst2n_1overf",
             "onoise_n.xring.nst2n_id", "onoise_n.xdac.nbase0", "onoise_n.xdac.nbase0_1overf", "onoise_spectrum"]
    rows = [" ".join(names)]
    for f in jitter.NOISE_FREQUENCIES:
        flicker = math.sqrt(1e-18 / f)
        white = 1e-12
        device = math.sqrt(flicker ** 2 + white ** 2)
        total = math.sqrt(2) * device * scale
        rows.append(" ".join(f"{v:.8e}" for v in (f, 0.0, device, flicker, white, device, flicker, total)))
    if garble:
        rows[3] = rows[3].replace("e", "x", 1)
    path.write_text("\n".join(rows) + "\n")


def test_read_noise_known_table(tmp_path):
    noise_table(tmp_path / "n.txt")
    devices = jitter.split_noise(jitter.read_noise(tmp_path / "n.txt"))
    assert set(devices) == {"n.xring.nst2n", "n.xdac.nbase0"}
    assert devices["n.xring.nst2n"]["high"] == pytest.approx(1e-24, rel=1e-6)
    assert devices["n.xring.nst2n"]["flicker"] == pytest.approx(1e-18, rel=1e-6)
    assert jitter.group_of("n.xdac.nbase0") == "dac"


def test_missing_or_garbled_noise_fails(tmp_path):
    with pytest.raises(jitter.EstimateError):
        jitter.read_noise(tmp_path / "absent.txt")
    noise_table(tmp_path / "garbled.txt", garble=True)
    with pytest.raises(jitter.EstimateError):
        jitter.read_noise(tmp_path / "garbled.txt")
    noise_table(tmp_path / "short.txt", scale=2.0)
    with pytest.raises(jitter.EstimateError):
        jitter.read_noise(tmp_path / "short.txt")
    with pytest.raises(jitter.EstimateError):
        jitter.group_of("n.xnokit.m1")


def test_missing_or_garbled_wave_fails(tmp_path):
    with pytest.raises(jitter.EstimateError):
        jitter.read_table(tmp_path / "absent.txt", ["ph1"])
    (tmp_path / "bad.txt").write_text("time v(ph1)\n0 0.1\n1e-12 abc\n2e-12 0.3\n")
    with pytest.raises(jitter.EstimateError):
        jitter.read_table(tmp_path / "bad.txt", ["ph1"])
    (tmp_path / "names.txt").write_text("time v(ph1)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n")
    with pytest.raises(jitter.EstimateError):
        jitter.read_table(tmp_path / "names.txt", ["ph1", "ph2"])


def test_isf_moments_of_known_kicks():
    # linear interpolation between a node's kicks flattens the harmonic, so the moments are checked at ten a node
    plan = jitter.kick_plan(T_REF, 50)
    samples, _, _ = jitter.impulse_sensitivity(synthetic_edges(plan), plan, T_REF, INJECTED, SPLIT)
    rms = math.sqrt(5e3 ** 2 / 2 + 1.5e3 ** 2 / 2 + 0.4e3 ** 2)
    for node, (node_rms, node_mean) in jitter.isf_moments(samples).items():
        assert node_mean == pytest.approx(0.4e3, rel=0.02)
        assert node_rms == pytest.approx(rms, rel=0.06)

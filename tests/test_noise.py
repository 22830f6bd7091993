import numpy as np
import pytest

from model import fit as F
from model import noise as N

F0 = 4.5e9


# ---- INTEGRATION -------------------------------------------------------------------------------

def test_flat_l_gives_known_jitter():
    f = np.array([1e5, 1e9])
    got = N.jitter_ps(f, np.full(2, 1e-10))
    want = np.sqrt(2 * 1e-10 * 74e6) / (2 * np.pi * F0) * 1e12     # 4.304 ps
    assert got == pytest.approx(want, rel=1e-4)
    assert got == pytest.approx(4.304, abs=0.002)


def test_falling_l_gives_known_jitter():
    f = np.logspace(5, 9, 50)
    l_lin = 1e-10 * (1e6 / f) ** 2                    # -100 dBc/Hz at 1 MHz, -20 dB a decade
    want = np.sqrt(2 * 1e2 * (1 / 1e6 - 1 / 75e6)) / (2 * np.pi * F0) * 1e12
    assert N.jitter_ps(f, l_lin) == pytest.approx(want, rel=1e-3)


def test_band_not_covered_or_bad_values_fail():
    with pytest.raises(N.NoiseError, match="band"):
        N.integrate(np.array([2e6, 1e9]), np.array([1e-10, 1e-10]))
    with pytest.raises(N.NoiseError, match="positive"):
        N.integrate(np.array([1e5, 1e9]), np.array([1e-10, np.nan]))
    with pytest.raises(N.NoiseError):
        N.integrate(np.array([1e9, 1e5]), np.array([1e-10, 1e-10]))


# ---- LOOP --------------------------------------------------------------------------------------

LOOP = dict(icp=188e-6, kvco=375e6, n=30, r=8.6e3, c1=28e-12, c2=1.53e-12)


def test_loop_transfers_at_their_limits():
    t = N.transfers(np.array([1e3, 1e9]), **LOOP)
    assert abs(t["vco"][0]) < 1e-3 and abs(t["vco"][1]) == pytest.approx(1, abs=0.01)
    assert abs(t["ref"][0]) == pytest.approx(30, rel=1e-3)
    assert abs(t["ref"][1]) < 0.1
    # in band the loop answers a current into vctrl with the phase that cancels it: 2 pi N / Icp
    assert abs(t["current"][0]) == pytest.approx(2 * np.pi * 30 / 188e-6, rel=1e-3)


def test_loop_crossover_matches_the_fit():
    fc, _ = F.loop_margin(LOOP["icp"], LOOP["kvco"], LOOP["n"], LOOP["r"], LOOP["c1"], LOOP["c2"])
    assert abs(N.transfers(np.array([fc]), **LOOP)["open"][0]) == pytest.approx(1, rel=1e-6)
    with pytest.raises(N.NoiseError, match="icp"):
        N.transfers(np.array([1e6]), **{**LOOP, "icp": -1})


# ---- PUMP AND RESISTOR -------------------------------------------------------------------------

def test_pump_weights_white_by_duty_and_flicker_by_its_square():
    assert N.pump_psd(4e-22, 0.0, 0.05) == pytest.approx(2e-23)
    assert N.pump_psd(0.0, 4e-22, 0.05) == pytest.approx(1e-24)
    assert N.pump_psd(0.0, 4e-22, 0.10) == pytest.approx(4 * N.pump_psd(0.0, 4e-22, 0.05))
    for bad in (0.0, 1.0, -0.1):
        with pytest.raises(N.NoiseError, match="on-time"):
            N.pump_psd(1e-22, 0.0, bad)


def test_pump_white_noise_at_known_duty_gives_known_jitter():
    """30 pA/rtHz white with both switches on, 5.6 % on-time: in band the loop turns it into
    phase 2 pi N / Icp, so L = d S (2 pi N / Icp)^2 / 2 well below the crossover."""
    f = np.array([1e3])
    t = N.transfers(f, **LOOP)
    s_in = N.pump_psd(np.array([(30e-12) ** 2]), np.array([0.0]), 0.056)
    l_lin = s_in * np.abs(t["current"]) ** 2 / 2
    want = 0.056 * 9e-22 * (2 * np.pi * 30 / 188e-6) ** 2 / 2
    assert l_lin[0] == pytest.approx(want, rel=1e-3)


def test_resistor_noise_limits():
    r, c1, kt4 = 8.6e3, 28e-12, 4 * N.BOLTZMANN * 300.15
    high = N.resistor_psd(np.array([1e12]), r, c1, 27.0)[0]
    assert high == pytest.approx(kt4 / r, rel=1e-4)
    w = 2 * np.pi * 1e3
    assert N.resistor_psd(np.array([1e3]), r, c1, 27.0)[0] == pytest.approx(kt4 * r * (w * c1) ** 2, rel=1e-3)


# ---- ISF -------------------------------------------------------------------------------------

def synthetic_runs(h_of_x, q=20e-15, period=1 / F0, kicks=12, spacing=4, settle=14 / F0):
    """vd = cos of the phase; the kicked run's phase steps by h(x) q at each kick (delay positive)."""
    t = np.arange(0, settle + (kicks * spacing + 5) * period, period / 200)
    times = settle + np.arange(kicks) * spacing * period + (np.arange(kicks) / kicks) * period
    x = 2 * np.pi * (np.arange(kicks) / kicks)
    steps = h_of_x(x) * q
    phase = np.zeros_like(t)
    for tk, dphi in zip(times, steps):
        phase += np.where(t >= tk, dphi, 0.0)
    # vd rises through zero at phase 0: -sin lags cos by a quarter, so use sin
    ref = np.sin(2 * np.pi * t / period)
    kicked = np.sin(2 * np.pi * t / period + phase)
    return t, ref, kicked, times, np.full(kicks, q), x, period, settle


def test_isf_of_a_sinusoid():
    q_max = 1e-12
    truth = lambda x: -np.sin(x) / q_max          # noqa: E731  phase zero: rising crossing, no effect at the crossing's peak
    t, ref, kicked, times, charges, x, period, settle = synthetic_runs(truth)
    got_x, h, settled = N.kick_response(t, ref, t, kicked, times, charges, period, settle - 2 * period)
    assert np.allclose(np.angle(np.exp(1j * (got_x - x))), 0, atol=0.02)
    assert np.allclose(h * q_max, truth(x) * q_max, atol=0.01)
    coefficients = N.fourier_fit(got_x, h, 3)
    assert N.fourier_rms(coefficients) * q_max == pytest.approx(1 / np.sqrt(2), rel=0.02)
    assert abs(coefficients[0] * q_max) < 0.01
    assert settled < 0.01


def test_isf_sign_and_scale():
    q_max = 1e-12
    lead = lambda x: (0.3 + 0 * x) / q_max       # noqa: E731  every kick advances the phase by 0.3 q / q_max
    t, ref, kicked, times, charges, _, period, settle = synthetic_runs(lead)
    _, h, _ = N.kick_response(t, ref, t, kicked, times, charges, period, settle - 2 * period)
    assert np.allclose(h * q_max, 0.3, atol=0.005)
    _, h2, _ = N.kick_response(t, ref, t, kicked, times, 2 * charges, period, settle - 2 * period)
    assert np.allclose(h2 * q_max, 0.15, atol=0.005)
    _, back, _ = N.kick_response(t, kicked, t, ref, times, charges, period, settle - 2 * period)
    assert np.allclose(back[:1] * q_max, -0.3, atol=0.005)


def test_isf_refuses_runs_that_do_not_match():
    t, ref, kicked, times, charges, _, period, settle = synthetic_runs(lambda x: 0 * x)
    with pytest.raises(N.NoiseError, match="before the last kick"):
        N.kick_response(t, ref, t[: len(t) // 2], kicked[: len(t) // 2], times, charges, period, settle)
    with pytest.raises(N.NoiseError, match="pair"):
        N.kick_response(t, ref, t, -kicked, times, charges, period, settle)
    with pytest.raises(N.NoiseError, match="three or more"):
        N.kick_response(t, ref, t, kicked, times[:2], charges[:2], period, settle)


def test_white_and_flicker_weighting():
    x = np.linspace(0, 2 * np.pi, 256, endpoint=False)
    h = np.sin(x)
    assert N.osc_white(h, np.full(256, 2.0)) == pytest.approx(0.5 * 2.0 / (2 * (2 * np.pi) ** 2))
    # a source that is on only where h > 0 upconverts; one that is stationary does not
    on = np.where(h > 0, 1.0, 0.0)
    assert N.osc_flicker(h, on[None, :]) == pytest.approx((1 / np.pi) ** 2 / (2 * (2 * np.pi) ** 2), rel=1e-3)
    assert N.osc_flicker(h, np.ones((1, 256))) == pytest.approx(0, abs=1e-12)
    with pytest.raises(N.NoiseError):
        N.osc_white(h, np.ones(8))


# ---- NOISE FILES -------------------------------------------------------------------------------

def write_raw(path, names, table):
    head = ["Title: test", "Date: now", "Plotname: Noise Spectral Density Curves", "Flags: real",
            f"No. Variables: {len(names)}", f"No. Points: {table.shape[0]}", "Variables:"]
    head += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    data = "\n".join(head).encode() + b"\nBinary:\n" + table.astype("<f8").tobytes()
    path.write_bytes(data)


def noise_file(path, flicker=1e-9, white=2e-9, scramble=False):
    f = np.array([1e3, 1e6, 1e9])
    fl = flicker * np.sqrt(1e3 / f)
    dev = np.sqrt(fl ** 2 + white ** 2)
    r = np.full(3, 1e-9)
    total = np.sqrt(dev ** 2 + r ** 2) * (3 if scramble else 1)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_n.xcore.xm1.nsg13_lv_nmos",
             "onoise_n.xcore.xm1.nsg13_lv_nmos_flicker", "onoise_n.xcore.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xcore.xm1.nsg13_lv_nmos_idid", "onoise_r.xcoil.rp"]
    table = np.stack([f, total, total, dev, fl / np.sqrt(2), fl / np.sqrt(2), np.full(3, white), r], axis=1)
    write_raw(path, names, table)


def test_noise_file_split(tmp_path):
    noise_file(tmp_path / "a.raw")
    _, gens, total = N.read_noise(tmp_path / "a.raw")
    N.check_total(gens, total)
    devices = N.split(gens)
    white, flicker = devices["n.xcore.xm1.nsg13_lv_nmos"]
    assert flicker[0] == pytest.approx(1e-18, rel=1e-6)      # both _flicker rows, added in power
    assert white[1] == pytest.approx(4e-18, rel=1e-6)
    assert set(devices) == {"n.xcore.xm1.nsg13_lv_nmos", "r.xcoil.rp"}
    only = N.split(gens, lambda name: "xcoil" in name)
    assert set(only) == {"r.xcoil.rp"}


def test_garbled_or_missing_noise_file_fails(tmp_path):
    with pytest.raises(N.NoiseError):
        N.read_noise(tmp_path / "missing.raw")
    noise_file(tmp_path / "b.raw")
    data = (tmp_path / "b.raw").read_bytes()
    (tmp_path / "short.raw").write_bytes(data[:-40])
    with pytest.raises(N.NoiseError, match="short"):
        N.read_noise(tmp_path / "short.raw")
    (tmp_path / "text.raw").write_text("Title: x\nNo. Variables: 2\n")
    with pytest.raises(N.NoiseError, match="binary"):
        N.read_noise(tmp_path / "text.raw")
    noise_file(tmp_path / "c.raw", scramble=True)
    _, gens, total = N.read_noise(tmp_path / "c.raw")
    with pytest.raises(N.NoiseError, match="garbled"):
        N.check_total(gens, total)
    write_raw(tmp_path / "d.raw", ["frequency", "v(out)"], np.ones((3, 2)))
    with pytest.raises(N.NoiseError, match="onoise_spectrum"):
        N.read_noise(tmp_path / "d.raw")


def test_density_lookup_refuses_extrapolation():
    f = np.array([1e3, 1e6, 1e9])
    assert N.at(f, np.array([1.0, 1e-3, 1e-6]), 1e6) == pytest.approx(1e-3)
    assert N.at_many(f, np.array([1.0, 1e-3, 1e-6]), np.array([1e3, 3.16227766e4]))[1] == pytest.approx(3.16227766e-2)
    with pytest.raises(N.NoiseError, match="outside"):
        N.at(f, np.ones(3), 2e9)
    with pytest.raises(N.NoiseError, match="leave"):
        N.at_many(f, np.ones(3), np.array([1e2]))


def test_supply_allowed_meets_the_limit():
    f = N.grid()
    rest = np.full_like(f, 1e-13)
    per = 1e-18 / f ** 2 * 1e12
    allowed = N.supply_allowed(f, rest, per)
    total = rest + per * allowed ** 2
    assert N.jitter_ps(f, total) == pytest.approx(1.5, rel=1e-3)
    assert N.supply_allowed(f, np.full_like(f, 1e-9), per) == 0.0


def test_kick_schedule_steps_each_kind_through_the_cycle():
    period = 1 / F0
    plan = N.kick_schedule(period, tank=8, tail=4, spacing=4, t_settle=1e-9)
    times = np.array([t for t, _ in plan])
    assert np.all(np.diff(times) > 3 * period)
    for kind, count in (("tank", 8), ("tail", 4)):
        share = np.array([(t - 1e-9) / period for t, k in plan if k == kind])
        offset = np.angle(np.exp(2j * np.pi * (share - np.arange(count) / count)))
        assert np.allclose(offset, 0, atol=1e-6)
    assert [k for _, k in plan[:3]] != ["tank"] * 3


def test_tail_sensitivity_from_two_held_runs():
    t = np.arange(0, 12e-9, 1 / F0 / 100)
    k, i = 3e9, 0.2e-3                                  # 3 MHz/mA
    plus = np.sin(2 * np.pi * (F0 + k * i) * t)
    minus = np.sin(2 * np.pi * (F0 - k * i) * t)
    assert N.tail_sensitivity(t, plus, t, minus, i, 4e-9) == pytest.approx(k, rel=1e-3)
    assert N.tail_sensitivity(t, minus, t, plus, i, 4e-9) == pytest.approx(-k, rel=1e-3)
    assert N.tail_sensitivity(t, plus, t, minus, 2 * i, 4e-9) == pytest.approx(k / 2, rel=1e-3)
    with pytest.raises(N.NoiseError, match="too few"):
        N.tail_sensitivity(t, plus, t, minus, i, 11.9e-9)
    with pytest.raises(N.NoiseError, match="positive"):
        N.tail_sensitivity(t, plus, t, minus, 0.0, 4e-9)

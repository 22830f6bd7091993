import re

import numpy as np
import pytest

from model import deck as D
from model import fit as F
from model import lock as L

# ---- oscillator fit -----------------------------------------------------------------------------

A, B_LSB = 1 / 5.0e9 ** 2, 2.7e-22        # code 0 at 5.0 GHz, 63 LSBs to about 4.2 GHz


def g_true(v):
    return -4.4e-21 * (v - 0.65) + 3e-21 * (v - 0.65) ** 2


def law(code, v):
    return (A + B_LSB * code + g_true(v)) ** -0.5


def points(codes=F.CODES, vcode=35, vctrls=F.V_TABLE):
    return [(c, 0.65, law(c, 0.65)) for c in codes] + [(vcode, v, law(vcode, v)) for v in vctrls]


def test_fit_osc_gives_back_a_known_law():
    fit = F.fit_osc(points())
    assert fit["a"] == pytest.approx(A, rel=1e-9)
    assert fit["bk"] == pytest.approx([B_LSB * 2 ** i for i in range(6)], rel=1e-7)
    assert fit["g"] == pytest.approx([g_true(v) for v in F.V_TABLE], abs=1e-27)
    assert abs(fit["worst_hz"]) < 1.0
    # between table points the law is interpolated, and close to the true curve
    assert F.osc_frequency(fit, 35, 0.625) == pytest.approx(law(35, 0.625), rel=1e-4)
    # Kvco positive (frequency rises with vctrl), code up lowers the frequency
    assert F.kvco(fit, 35, 0.65) > 0
    assert F.osc_frequency(fit, 36, 0.65) < F.osc_frequency(fit, 35, 0.65)


def test_fit_osc_bit_weights_are_not_swapped():
    # a law in which b5 weighs 16 LSBs and b4 32 is told apart from the binary one
    def odd(code, v):
        b = [(code >> i) & 1 for i in range(6)]
        weight = [1, 2, 4, 8, 32, 16]
        return (A + B_LSB * sum(w * x for w, x in zip(weight, b)) + g_true(v)) ** -0.5
    pts = [(c, 0.65, odd(c, 0.65)) for c in F.CODES] + [(35, v, odd(35, v)) for v in F.V_TABLE]
    fit = F.fit_osc(pts)
    assert fit["bk"][4] == pytest.approx(32 * B_LSB, rel=1e-6)
    assert fit["bk"][5] == pytest.approx(16 * B_LSB, rel=1e-6)


def test_fit_osc_never_extrapolates():
    fit = F.fit_osc(points())
    for v in (0.25, 0.95):
        with pytest.raises(F.FitError):
            F.osc_frequency(fit, 35, v)
    with pytest.raises(F.FitError):
        F.fit_osc(points() + [(35, 0.95, law(35, 0.95))])
    # the secant for Kvco stays inside the table at its ends
    assert F.kvco(fit, 35, 0.9) > 0


def test_fit_osc_refuses_too_few_points():
    with pytest.raises(F.FitError):
        F.fit_osc(points(codes=(0, 1, 2, 4, 16, 32)))          # b3 and 63's check missing
    with pytest.raises(F.FitError):
        F.fit_osc(points(vctrls=np.delete(F.V_TABLE, 3)))      # G(0.45 V) free
    with pytest.raises(F.FitError):
        F.fit_osc(points()[:-1] + [(35, 0.9, float("nan"))])


def test_lock_vctrl_and_nearest_code():
    fit = F.fit_osc(points())
    code = F.nearest_code(fit, 4.5e9)
    v = F.lock_vctrl(fit, code, 4.5e9)
    assert F.osc_frequency(fit, code, v) == pytest.approx(4.5e9, rel=1e-7)
    assert abs(v - 0.65) < 0.1
    with pytest.raises(F.FitError):
        F.lock_vctrl(fit, 0, 4.5e9)                             # code 0 sits near 5 GHz


# ---- loop margin --------------------------------------------------------------------------------

PLAN = dict(icp=150e-6, kvco_hz=200e6, n=30, r=18.8e3, c1=14.6e-12, c2=0.61e-12)


def test_loop_margin_of_the_plan():
    fc, pm = F.loop_margin(**PLAN)
    assert fc == pytest.approx(2.87e6, rel=0.01)
    assert pm == pytest.approx(63.5, abs=1.0)
    fc0, pm0 = F.loop_margin(**PLAN, delay=False)
    assert fc0 == pytest.approx(fc, rel=0.01)
    assert pm0 - pm == pytest.approx(360 * fc / 2 / 150e6, abs=0.2)   # the half-period delay costs ~3.4 deg


def test_loop_margin_follows_icp():
    fc, _ = F.loop_margin(**PLAN)
    fc2, _ = F.loop_margin(**{**PLAN, "icp": 300e-6})
    fc_half, _ = F.loop_margin(**{**PLAN, "icp": 75e-6})
    assert fc2 > 1.5 * fc and fc_half < fc / 1.5
    with pytest.raises(F.FitError):
        F.loop_margin(**{**PLAN, "icp": -150e-6})


def test_fit_lpf_gives_back_r_c1_c2():
    f = np.logspace(4, 9, 26)
    fit = F.fit_lpf(f, F.lpf_impedance(18.8e3, 14.6e-12, 0.61e-12, f))
    assert fit["r"] == pytest.approx(18.8e3, rel=1e-6)
    assert fit["c1"] == pytest.approx(14.6e-12, rel=1e-6)
    assert fit["c2"] == pytest.approx(0.61e-12, rel=1e-6)
    with pytest.raises(F.FitError):
        F.fit_lpf(f[:4], F.lpf_impedance(18.8e3, 14.6e-12, 0.61e-12, f[:4]))
    z = F.lpf_impedance(18.8e3, 14.6e-12, 0.61e-12, f)
    z[3] = np.nan
    with pytest.raises(F.FitError):
        F.fit_lpf(f, z)


def test_preset_table_finds_vmid_and_refuses_a_wrong_table():
    v = np.round(np.arange(0.0, 1.2001, 0.05), 4)
    i_c1 = 2e-3 * (0.65 - v)                    # 500 Ohm from C1's plate to 0.65 V
    i_vctrl = 0.1e-3 * (0.65 - v)               # 10 kOhm from vctrl
    pre = F.preset_table(v, i_vctrl, i_c1)
    assert pre["vmid"] == pytest.approx(0.65, abs=1e-9)
    assert pre["r_at_0v"] == pytest.approx(1 / 2.1e-3, rel=1e-9)
    assert pre["i"] == pytest.approx(list(i_c1 + i_vctrl))
    assert pre["i_c1"] == pytest.approx(list(i_c1)) and pre["i_vctrl"] == pytest.approx(list(i_vctrl))
    with pytest.raises(F.FitError):                        # sign swapped: pushes away from vmid
        F.preset_table(v, -i_vctrl, -i_c1)
    with pytest.raises(F.FitError):                        # a column short
        F.preset_table(v, i_vctrl[:-1], i_c1)
    with pytest.raises(F.FitError):                        # not ascending
        F.preset_table(v[::-1], i_vctrl, i_c1)
    bad = i_c1.copy()
    bad[5] = np.nan
    with pytest.raises(F.FitError):
        F.preset_table(v, i_vctrl, bad)


def test_loop_deck_presets_c1_and_vctrl_each_from_its_own_table():
    fit = small_fit()
    text = D.loop_deck(fit, ".include x\n", "/tmp/x.osdi", "nagare_ctrl.vvp", D.module_ports(HEADER),
                       150, 1.2, 8)
    c1 = re.search(r"(?m)^bpre 0 vc1 I = v\(prea\)\*pwl\(v\(vc1\), (.*)\)$", text)
    vc = re.search(r"(?m)^bprv 0 vctrl I = v\(prea\)\*pwl\(v\(vctrl\), (.*)\)$", text)
    assert c1 and vc
    assert [float(x) for x in c1[1].split(",")] == pytest.approx([0.0, 60e-6, 0.65, 0.0, 1.2, -51e-6])
    assert [float(x) for x in vc[1].split(",")] == pytest.approx([0.0, 5e-6, 0.65, 0.0, 1.2, -4e-6])
    assert "xlpf vctrl vc1 0 lpf" in text


def test_measure_refuses_an_unknown_part_and_report_follows_the_parts():
    with pytest.raises(F.FitError):
        F.measure(None, parts=("osc", "nokit"))
    fit = F.Fit(small_fit())
    assert F.missing_parts(fit) == []
    partial = F.Fit({k: fit[k] for k in F.DECK_PARTS})
    assert F.missing_parts(partial) == ["cp", "pfd", "lpf", "preset", "vctrl_load"]
    lines = F.report(partial)
    assert not any(line.startswith(("fit_lpf", "lpf_", "vmid", "c_vctrl")) for line in lines)
    assert "div_b_ns = 0.6" in lines


def test_pump_table_checks_and_interpolates():
    cp = F.pump_table([0.3, 0.6, 0.9], [150e-6, 152e-6, 154e-6], [150e-6, 148e-6, 146e-6])
    assert F.pump_current(cp, 0.45) == pytest.approx(150e-6)
    with pytest.raises(F.FitError):
        F.pump_current(cp, 0.95)
    with pytest.raises(F.FitError):
        F.pump_table([0.3, 0.9, 0.6], [1e-4] * 3, [1e-4] * 3)
    with pytest.raises(F.FitError):
        F.pump_table([0.3, 0.6], [1e-4] * 2, [1e-4] * 2)


# ---- lock time ----------------------------------------------------------------------------------

T_REF = 1 / 150e6


def trace(n=1800, last_out=600, sign=1):
    """Reference edges and feedback edges whose error is 200 ps up to edge last_out, then 10 ps."""
    ref = 20e-9 + T_REF * np.arange(n)
    err = np.where(np.arange(n) <= last_out, 200e-12, 10e-12) * sign
    return ref, ref + err


def lock_pin(t_rise, t_end):
    return (np.array([0.0, t_rise]), np.array([0, 1]))


def test_lock_time_is_the_entry_when_lock_rises_before():
    ref, fb = trace()
    t_end = ref[-1] + 1e-9
    got = L.lock_time(ref, fb, lock_pin(1e-6, t_end), 20e-9, t_end)
    assert got["entry_us"] == pytest.approx(601 * T_REF * 1e6)
    assert got["lock_us"] == pytest.approx(601 * T_REF * 1e6)
    assert got["worst_tail_ps"] == pytest.approx(10.0)


def test_lock_time_is_the_lock_rise_when_it_comes_later():
    ref, fb = trace(sign=-1)                    # feedback early: same entry
    t_end = ref[-1] + 1e-9
    got = L.lock_time(ref, fb, lock_pin(6e-6, t_end), 20e-9, t_end)
    assert got["entry_us"] == pytest.approx(601 * T_REF * 1e6)
    assert got["lock_us"] == pytest.approx((6e-6 - 20e-9) * 1e6)
    assert got["worst_tail_ps"] == pytest.approx(-10.0)


def test_lock_time_refuses_an_entry_not_held_2us():
    ref, fb = trace(n=1800, last_out=1600)      # entry 1.3 us before the end
    t_end = ref[-1] + 1e-9
    with pytest.raises(L.LockError):
        L.lock_time(ref, fb, lock_pin(1e-6, t_end), 20e-9, t_end)


def test_lock_time_refuses_no_lock_rise_and_a_lost_lock():
    ref, fb = trace()
    t_end = ref[-1] + 1e-9
    with pytest.raises(L.LockError):
        L.lock_time(ref, fb, (np.array([0.0]), np.array([0])), 20e-9, t_end)
    with pytest.raises(L.LockError):
        L.lock_time(ref, fb, (np.array([0.0, 1e-6, 5e-6]), np.array([0, 1, 0])), 20e-9, t_end)


def test_lock_time_refuses_a_last_error_outside():
    ref, fb = trace()
    fb[-1] += 100e-12
    t_end = ref[-1] + 1e-9
    with pytest.raises(L.LockError):
        L.lock_time(ref, fb, lock_pin(1e-6, t_end), 20e-9, t_end)


VCD = """$date today $end
$timescale 1 fs $end
$var wire 1 ! refd $end
$var wire 1 " lock $end
$enddefinitions $end
$dumpvars
0!
x"
$end
#1000000
1!
#2000000
0!
0"
#3500000
1!
1"
"""


def test_read_vcd_edges(tmp_path):
    path = tmp_path / "a.vcd"
    path.write_text(VCD)
    waves = L.read_vcd(path)
    assert L.rising(waves["refd"]) == pytest.approx([1e-9, 3.5e-9])
    assert L.falling(waves["refd"]) == pytest.approx([2e-9])
    assert L.rising(waves["lock"]) == pytest.approx([3.5e-9])   # x -> 0 -> 1: one rise
    path.write_text(VCD.replace("#2000000", "#2O00000"))
    with pytest.raises(L.LockError):
        L.read_vcd(path)
    path.write_text("garbage")
    with pytest.raises(L.LockError):
        L.read_vcd(path)


# ---- deck pieces --------------------------------------------------------------------------------

def run_divider(p, k, cycles=200):
    """Clock the divider's tables; return the cycle numbers of the feedback flop's rises."""
    tables = D.divider_tables(k)
    c, fb, rises = 0, 0, []
    for n in range(cycles):
        index = c | (p << 5)
        nxt = sum(int(tables[b][index]) << b for b in range(5))
        fb_next = int(tables[5][index])
        if fb_next and not fb:
            rises.append(n)
        c, fb = nxt, fb_next
    return rises


@pytest.mark.parametrize("p", [0, 13, 14, 15])
def test_divider_tables_divide_by_16_plus_p(p):
    rises = run_divider(p, k=6)
    assert set(np.diff(rises)) == {16 + p}


def test_divider_tables_sample_p_k_cycles_after_the_edge():
    tables = D.divider_tables(6)
    # from count 6 (the feedback edge's clock) the reload comes at count 0, six clocks later
    c, seen = 6, []
    for _ in range(6):
        nxt = sum(int(tables[b][c | (14 << 5)]) << b for b in range(5))
        seen.append(nxt)
        c = nxt
    assert seen == [5, 4, 3, 2, 1, 0]
    assert sum(int(tables[b][0 | (14 << 5)]) << b for b in range(5)) == 29     # reload 15 + p
    with pytest.raises(D.DeckError):
        D.divider_tables(0)


HEADER = """
`timescale 1ns/1ps
module nagare_ctrl #(parameter int W = 4) (
    input  logic        ref_clk, fb_clk,   // clocks
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        early, inwin, amp_high,
    output logic [5:0]  bank,
    output logic [3:0]  p,
    output logic [3:0]  tail,
    output logic        div_rst, cp_en, preset, osc_en, lock, lol, flock, cal_fail, wide
);
endmodule
"""


def test_logic_ports_map_in_declaration_order():
    ports = D.module_ports(HEADER)
    assert ports[:3] == [("input", 1, "ref_clk"), ("input", 1, "fb_clk"), ("input", 1, "rst_n")]
    ins, outs = D.logic_connections(ports)
    assert ins[:3] == ["refd", "fbd", "rstn"] and ins[-3:] == ["early", "inwin", "amphigh"] and len(ins) == 27
    assert outs[16:22] == ["bank5", "bank4", "bank3", "bank2", "bank1", "bank0"]
    assert outs[26:30] == ["tail3", "tail2", "tail1", "tail0"]
    assert outs[-1] == "wide" and len(outs) == 16 + 6 + 4 + 4 + 9
    for name in ("inwin", "amp_high", "tail"):
        with pytest.raises(D.DeckError):
            D.logic_connections([p for p in ports if p[2] != name])
    with pytest.raises(D.DeckError):
        D.logic_connections(ports + [("output", 1, "extra")])
    with pytest.raises(D.DeckError):
        D.module_ports("module other(input a); endmodule")


def _bits(changes):
    """waves of bank0..bank5 from [(time, code)], each bit at its own time offset (skew)."""
    waves = {}
    for b in range(6):
        t = [0.0] + [tc + 0.1e-9 * b for tc, _ in changes]
        v = [0] + [(c >> b) & 1 for _, c in changes]
        waves[f"bank{b}"] = (np.array(t), np.array(v))
    return waves


def test_bank_codes_follow_the_search_with_skewed_bits():
    waves = _bits([(10e-9, 32), (100e-9, 48), (200e-9, 40), (300e-9, 31), (400e-9, 33)])
    codes = L.bank_codes(waves)
    assert [c for _, c in codes] == [0, 32, 48, 40, 31, 33]
    assert codes[-1][0] == pytest.approx(400e-9 + 0.5e-9)     # the last bit's change
    # a change that comes back within the settle time is no change
    waves = _bits([(10e-9, 32), (100e-9, 33), (100.2e-9, 32)])
    assert [c for _, c in L.bank_codes(waves, settle=1e-9)] == [0, 32]
    del waves["bank3"]
    with pytest.raises(L.LockError):
        L.bank_codes(waves)


def small_fit():
    osc = F.fit_osc(points())
    osc.update(vcm=0.6, vpk=0.8, tau=1e-9, f_lock=4.5e9, f_max=F.osc_frequency(osc, 0, 0.9))
    cp = F.pump_table([0.3, 0.6, 0.9], [150e-6] * 3, [150e-6] * 3)
    cp["t_sw"] = 30e-12
    return {"osc": osc, "cp": cp, "pfd": {"t_reset": 450e-12, "t_cq": 120e-12, "t_rq": 60e-12},
            "div": {"b": 0.6e-9, "b_min": 0.5e-9, "b_max": 0.7e-9, "delay": 0.4e-9, "window": [0.8e-9, 1.2e-9]},
            "preset": F.preset_table([0.0, 0.65, 1.2], [5e-6, 0.0, -4e-6], [60e-6, 0.0, -51e-6]),
            "vctrl_load": {"v": [0.3, 0.65, 0.9], "c_vco": [1.2e-12, 1.1e-12, 0.65e-12], "c_cp": [5e-14] * 3},
            "lpf": {"r": 10e3, "c1": 26e-12, "c2": 0.12e-12}}


def test_loop_deck_sets_every_digital_delay_in_ps():
    text = D.loop_deck(small_fit(), ".include x\n", "/tmp/x.osdi", "nagare_ctrl.vvp",
                       D.module_ports(HEADER), 150, 1.2, 8)
    models = re.findall(r"(?m)^\.model\s+(\S+)\s+(d_\w+|adc_bridge|dac_bridge)\((.*)\)$", text)
    assert len(models) >= 15
    for name, kind, params in models:
        if kind in ("d_pullup", "d_pulldown"):
            continue
        if kind == "d_cosim":
            assert re.search(r"delay=\d+(\.\d+)?p", params), name
        elif kind == "dac_bridge":
            assert re.search(r"t_rise=\d+(\.\d+)?p", params) and re.search(r"t_fall=\d+(\.\d+)?p", params), name
        else:
            assert re.search(r"(rise_delay|clk_delay)=\d+(\.\d+)?p", params), name
            assert not re.search(r"delay=\d+(\.\d+)?n", params), name
    # the reset pulse: AND delay + reset-to-output = the measured 450 ps
    assert "andrst d_and(rise_delay=390.00p" in text
    assert 'sim_args=["nagare_ctrl.vvp"]' in text
    with pytest.raises(D.DeckError):
        D.loop_deck(small_fit(), "", "/tmp/x.osdi", "Build/Nagare.vvp", D.module_ports(HEADER), 150, 1.2, 8)


def test_fit_answers_a_transistor_deck():
    fit = F.Fit(small_fit())
    code, v = fit.calibration(4.5e9)
    assert code == F.nearest_code(fit["osc"])
    assert fit.frequency(code, v) == pytest.approx(4.5e9, rel=1e-7)
    assert fit.restart_latency_s == pytest.approx(0.6e-9)
    lo = F.loop_at(fit, code, v)
    # the vco's and the pump's capacitance count in C2
    assert lo["c2"] == pytest.approx(0.12e-12 + 1.15e-12 + 20e-15, rel=0.1)
    assert lo["fc"] > 1e6 and 40 < lo["pm"] < 90


def test_reference_pwl_steps_its_frequency_and_runs_past_the_end():
    pts = D.reference_pwl(10e-9, 1e-6, 150e6, 148.5e6, 2e-6, 1.2)
    t, v = np.array(pts).T
    rises = t[np.nonzero((v[1:] == 1.2) & (v[:-1] == 0.0))[0]] + 25e-12
    periods = np.diff(rises)
    assert periods[0] == pytest.approx(1 / 150e6, rel=1e-9)
    assert periods[-1] == pytest.approx(1 / 148.5e6, rel=1e-9)
    assert rises[-1] > 2e-6                                   # an edge after the run's end
    assert np.all(np.diff(t) > 0)
    with pytest.raises(D.DeckError):
        D.reference_pwl(10e-9, 1e-6, 150e6, 148.5e6, 2e-6, 1.2, edge=2e-9)


# lock windows (lead, lag) made unequal, so that a swap of the sides shows
PFD = {"t_cq": 420e-12, "t_cq_dn": 430e-12, "t_reset": 530e-12, "t_rq": 106e-12, "t_early": 364e-12,
       "win_narrow": [80e-12, 200e-12], "win_wide": [300e-12, 700e-12]}
# (fb offset, wide): positive is fb late
PFD_CASES = [(0.0, 0), (-300e-12, 0), (-430e-12, 0), (150e-12, 0), (230e-12, 0), (-60e-12, 0),
             (-150e-12, 0), (600e-12, 1), (750e-12, 1), (-250e-12, 1), (-400e-12, 1)]


def test_pfd_model_flips_early_and_inwin_where_measured(tmp_path):
    from benches import spice
    period, t0 = 4e-9, 2e-9
    ref, fb, wide = ["0 0"], ["0 0"], ["0 0"]
    for k, (x, w) in enumerate(PFD_CASES):
        tr = t0 + k * period
        for pts, at in ((ref, tr), (fb, tr + x)):
            pts += [f"{at - 10e-12:.6e} 0", f"{at + 10e-12:.6e} 1.2", f"{at + 1.5e-9:.6e} 1.2",
                    f"{at + 1.52e-9:.6e} 0"]
        wide += [f"{tr - 1e-9:.6e} {wide[-1].split()[1]}", f"{tr - 0.99e-9:.6e} {1.2 * w}"]
    stop = t0 + len(PFD_CASES) * period
    deck = "\n".join([
        "* pfd model thresholds",
        f"vr ra 0 pwl({' '.join(ref)})", f"vf fa 0 pwl({' '.join(fb)})", f"vw wa 0 pwl({' '.join(wide)})",
        "abr [ra fa wa] [refd fbd wide] adc",
        ".model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)",
        "aone one pup", ".model pup d_pullup(load=0)",
        ".model dff1p d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)",
        ".model and1p d_and(rise_delay=1p fall_delay=1p)",
        *D.pfd_lines(PFD),
        "rz z 0 1", "vz z 0 0",
        ".control", f"tran 10p {stop:.6e} 0 10p", "eprvcd early inwin > pfd.vcd", ".endc", ".end"])
    spice.run(deck, tmp_path, "pfd")
    waves = L.read_vcd(tmp_path / "pfd.vcd")

    def level(name, t):
        tt, vv = waves[name]
        return int(vv[np.searchsorted(tt, t, side="right") - 1])

    got = [(level("early", t0 + k * period + 2e-9), level("inwin", t0 + k * period + 3e-9))
           for k in range(len(PFD_CASES))]
    want = [(0, 1), (0, 0), (1, 0), (0, 1), (0, 0), (0, 1), (0, 0), (0, 1), (0, 0), (0, 1), (1, 0)]
    assert got == want


def test_divider_model_restart_latency_and_delay(tmp_path):
    from benches import spice
    div = {"b": 0.6e-9, "delay": 0.4e-9, "window": [0.8e-9, 1.2e-9]}
    t_osc, t0, t_rel = 1 / 4.5e9, 0.1e-9, 20e-9
    deck = "\n".join([
        "* divider model: restart latency and clock-to-feedback delay",
        f"vo oa 0 pulse(0 1.2 {t0 - 5e-12:.6e} 10p 10p {t_osc / 2 - 10e-12:.6e} {t_osc:.6e})",
        f"vr ra 0 pwl(0 1.2 {t_rel - 5e-12:.6e} 1.2 {t_rel + 5e-12:.6e} 0)",
        "abr [oa ra] [oclk divrst] adc", ".model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)",
        "aone one pup", ".model pup d_pullup(load=0)", "azero zero pdown", ".model pdown d_pulldown(load=0)",
        "ap0 zero p0 b1", "ap1 one p1 b1", "ap2 one p2 b1", "ap3 one p3 b1",
        ".model b1 d_buffer(rise_delay=1p fall_delay=1p)",
        *D.divider_lines(div, 4.5e9),
        "rz z 0 1", "vz z 0 0",
        ".control", "tran 2p 60n 0 2p", "eprvcd oclk fbd > div.vcd", ".endc", ".end"])
    spice.run(deck, tmp_path, "div")
    waves = L.read_vcd(tmp_path / "div.vcd")
    fb = L.rising(waves["fbd"])
    fb = fb[fb > t_rel]
    # modulus 16 + 14; the tank's edges are seen at the next time point (steps of 2 ps)
    assert np.diff(fb) == pytest.approx(30 * t_osc, abs=3e-12)
    # the first edge: M periods and b after the release, within half a tank period (the wait for
    # the tank's next edge), and every edge the delay after a tank edge
    assert fb[0] - t_rel == pytest.approx(30 * t_osc + div["b"], abs=t_osc / 2 + 5e-12)
    phase = ((fb - div["delay"] - t0) / t_osc) % 1
    assert np.all(np.minimum(phase, 1 - phase) < 0.03)


def test_divider_lines_sample_p_inside_the_window():
    # a window that ends past 14 tank cycles samples at 14; one that closes before the logic's p
    # changes is refused
    lines = D.divider_lines({"b": 0.87e-9, "delay": 0.215e-9, "window": [-0.36e-9, 4.65e-9]}, 4.5e9)
    assert "p sampled 14 tank cycles" in lines[0] + lines[1]
    lines = D.divider_lines({"b": 0.87e-9, "delay": 0.215e-9, "window": [-0.36e-9, 1.0e-9]}, 4.5e9)
    assert "p sampled 6 tank cycles" in lines[0] + lines[1]
    with pytest.raises(D.DeckError):
        D.divider_lines({"b": 0.87e-9, "delay": 0.215e-9, "window": [-0.36e-9, 0.3e-9]}, 4.5e9)


def test_amplitude_table_reads_high_from_the_code():
    table = D.amplitude_table(8)
    assert len(table) == 32 and table[:16] == "0" * 16          # tank not grown: low at every code
    assert table[16 + 7] == "0" and table[16 + 8] == "1" and table[16 + 15] == "1"
    assert D.amplitude_table(0)[16:] == "1" * 16 and D.amplitude_table(16) == "0" * 32
    for bad in (-1, 17):
        with pytest.raises(D.DeckError):
            D.amplitude_table(bad)
    with pytest.raises(D.DeckError):
        D.detector_lines(8, 0.0)


def test_detector_model_reads_the_code_late_and_on_the_reference(tmp_path):
    from benches import spice
    # codes 1 (t0 alone) and 7 lie below 8 and 14 and 15 above it if the bit order were swapped;
    # code 8 from 300 ns, the tank stopped at 800 ns
    steps = [(0.0, 1, 1), (100e-9, 7, 1), (300e-9, 8, 1), (600e-9, 15, 1), (800e-9, 15, 0)]
    sources = []
    for k, node in enumerate(["t0", "t1", "t2", "t3", "ok"]):
        level = (lambda code, ok: ok) if node == "ok" else (lambda code, ok, k=k: code >> k & 1)
        pts = ["0 %.2g" % (1.2 * level(*steps[0][1:]))]
        for t, code, ok in steps[1:]:
            before = float(pts[-1].split()[1])
            pts += [f"{t - 5e-12:.6e} {before:.2g}", f"{t + 5e-12:.6e} {1.2 * level(code, ok):.2g}"]
        sources.append(f"v{node} {node}a 0 pwl({' '.join(pts)})")
    deck = "\n".join([
        "* amplitude detector model",
        f"vr ra 0 pulse(0 1.2 2n 50p 50p {1 / 300e6 - 50e-12:.6e} {1 / 150e6:.9e})",
        *sources,
        "abr [ra t0a t1a t2a t3a oka] [refd tail0 tail1 tail2 tail3 ampok2] adc",
        ".model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)",
        *D.detector_lines(8, 90e-9),
        "rz z 0 1", "vz z 0 0",
        ".control", "tran 20p 1u 0 20p", "eprvcd refd amphigh > det.vcd", ".endc", ".end"])
    spice.run(deck, tmp_path, "det")
    waves = L.read_vcd(tmp_path / "det.vcd")
    ref = L.rising(waves["refd"])
    rise, fall = L.rising(waves["amphigh"]), L.falling(waves["amphigh"])
    assert len(rise) == 1 and len(fall) == 1
    assert rise[0] == pytest.approx(ref[ref > 390e-9][0] + D.DETECTOR_T_OUT, abs=25e-12)
    assert fall[0] == pytest.approx(ref[ref > 890e-9][0] + D.DETECTOR_T_OUT, abs=25e-12)


def test_run_cost_reads_the_rusage_lines():
    from model import pll
    log = "No. of Data Rows : 12\nTransient timepoints = 254737\n\nTransient analysis time = 18.6285\n"
    assert pll.run_cost(log) == (254737, pytest.approx(18.6285))
    assert pll.run_cost("No. of Data Rows : 3000\n") == (3000, None)
    with pytest.raises(pll.BenchError):
        pll.run_cost("Note: no points\n")
    halted = "Transient timepoints = 1000\nTransient analysis time = 2.5\n"
    assert pll.runs_cost([log, halted], 99.0) == (255737, pytest.approx(21.1285))
    assert pll.runs_cost([log, "No. of Data Rows : 3000\n"], 99.0) == (257737, 99.0)
    with pytest.raises(pll.BenchError):
        pll.runs_cost([log, "Reference value :  4.7e-06Transient timepoints = 5\n"], 99.0)
    with pytest.raises(pll.BenchError):
        pll.runs_cost([], 99.0)


def test_step_figures_of_a_known_step():
    from model import pll
    step = {"f_hz": [4.47e9, 4.45e9, 4.452e9, 4.455e9], "f_before_hz": 4.5e9, "vctrl_min_v": 0.47,
            "vctrl_max_v": 0.64}
    got = pll.step_figures(step)
    assert got["step_f_end_mhz"] == pytest.approx(4455.0)
    assert got["step_undershoot_pct"] == pytest.approx(100 * 5e6 / 45e6)
    assert got["step_vctrl_min_v"] == 0.47 and got["step_vctrl_max_v"] == 0.64
    with pytest.raises(pll.BenchError):                       # an upward step is not this step
        pll.step_figures({**step, "f_before_hz": 4.4e9})
    with pytest.raises(pll.BenchError):
        pll.step_figures({**step, "f_hz": []})


def test_scaled_fit_moves_the_whole_law_to_the_measured_frequency():
    from model import pll
    fit = F.Fit(small_fit())
    code, v = fit.calibration(4.5e9)
    scaled, ratio = pll.scaled_fit(fit, code, v, 1.001 * fit.frequency(code, v))
    assert ratio == pytest.approx(1.001)
    assert scaled.frequency(code, v) == pytest.approx(1.001 * fit.frequency(code, v), rel=1e-12)
    assert scaled.frequency(0, 0.9) == pytest.approx(1.001 * fit.frequency(0, 0.9), rel=1e-12)
    assert fit.frequency(code, v) == pytest.approx(4.5e9, rel=1e-7)      # the original is untouched
    scaled, ratio = pll.scaled_fit(fit, code, v, 0.999 * fit.frequency(code, v))
    assert scaled.frequency(63, 0.3) == pytest.approx(0.999 * fit.frequency(63, 0.3), rel=1e-12)
    with pytest.raises(pll.BenchError):
        pll.scaled_fit(fit, code, v, 2 * fit.frequency(code, v))


def test_loop_deck_drives_the_register_port_and_starts_at_the_lock_point():
    ports = D.module_ports(HEADER)
    cold = D.loop_deck(small_fit(), ".include x\n", "/tmp/x.osdi", "nagare_ctrl.vvp", ports, 150, 1.2, 8)
    ins = re.search(r"(?m)^alogic \[(.*?)\]", cold)[1].split()
    assert ins[3:24] == ["zero"] * 21 and "d_source" not in cold and ".ic" not in cold
    fit = small_fit()
    text = D.loop_deck(fit, ".include x\n", "/tmp/x.osdi", "nagare_ctrl.vvp", ports, 150, 1.2, 8,
                       writes=[(2, 2, 34)], start={"vctrl": 0.63, "vc1": 0.64}, steps=20, grid=1e-9)
    ins = re.search(r"(?m)^alogic \[(.*?)\]", text)[1].split()
    assert ins[3:7] == ["ra3", "ra2", "ra1", "ra0"] and ins[7] == "rw15" and ins[23] == "rwe"
    assert re.search(r"(?m)^aregs \[ra3 .* rw0 rwe\] regsrc$", text)
    assert 'd_source(input_file="registers.txt")' in text
    assert ".ic v(vctrl)=0.63000 v(vc1)=0.64000" in text
    t_max = float(re.search(r"(?m)^tran \S+ \S+ 0 (\S+) uic$", text)[1])
    assert t_max == pytest.approx(1 / (20 * fit["osc"]["f_max"]), rel=1e-3)
    assert re.search(r"(?m)^linearize v\(vctrl\) .*v\(ph\)", text)
    with pytest.raises(D.DeckError):
        D.loop_deck(fit, "", "/tmp/x.osdi", "nagare_ctrl.vvp", ports, 150, 1.2, 8, steps=5)


# ---- halt once lock holds -----------------------------------------------------------------------

def test_halt_end_follows_the_first_lock_from_the_arm():
    lock = (np.array([0.0, 4.7e-6]), np.array([0, 1]))
    assert D.halt_end(lock, 20e-9, 2.5e-6, 12e-6) == pytest.approx(7.2e-6)
    assert D.halt_end((np.array([0.0]), np.array([0])), 20e-9, 2.5e-6, 12e-6) == 12e-6
    assert D.halt_end((np.array([0.0, 11e-6]), np.array([0, 1])), 20e-9, 2.5e-6, 12e-6) == 12e-6
    # held through the arm: the halt counts from the arm; a rise before it and a fall count for nothing
    assert D.halt_end((np.array([0.0, 1e-6]), np.array([0, 1])), 3e-6, 2.5e-6, 12e-6) == pytest.approx(5.5e-6)
    relock = (np.array([0.0, 1e-6, 2e-6, 3.8e-6]), np.array([0, 1, 0, 1]))
    assert D.halt_end(relock, 3e-6, 2.5e-6, 12e-6) == pytest.approx(6.3e-6)


def test_loop_deck_halts_only_unlinearized_and_on_the_lock_pin():
    ports = D.module_ports(HEADER)
    text = D.loop_deck(small_fit(), ".include x\n", "/tmp/x.osdi", "nagare_ctrl.vvp", ports, 1800, 1.2, 8,
                       saved="v(vctrl) v(flag) v(alock)", halt=(20e-9, 2.5e-6))
    control = text[text.index(".control"):]
    assert control.index("stop when time > 2.000000e-08") < control.index("\ntran ") < control.index(
        "stop when v(alock) > 0.7") < control.index("rusage")
    assert control.count("delete all") == 2 and control.count("resume") == 2
    assert "let until = halted + 2.500000e-06" in control and "linearize" not in control
    assert "save v(vctrl) v(flag) v(alock)" in control and "write loop.raw v(vctrl) v(flag) v(alock)" in control
    with pytest.raises(D.DeckError):
        D.loop_deck(small_fit(), "", "/tmp/x.osdi", "nagare_ctrl.vvp", ports, 1800, 1.2, 8, grid=1e-9,
                    halt=(20e-9, 2.5e-6))
    with pytest.raises(D.DeckError):
        D.loop_deck(small_fit(), "", "/tmp/x.osdi", "nagare_ctrl.vvp", ports, 1800, 1.2, 8,
                    saved="v(vctrl) v(flag)", halt=(20e-9, 2.5e-6))
    with pytest.raises(D.DeckError):
        D.halt_lines("tran 1p 1u", 2e-6, 1e-6, 1e-6)


@pytest.mark.parametrize("rise, end", [(3e-6, 5e-6), (0.5e-6, 3e-6), (19e-6, 20e-6), (30e-6, 20e-6)])
def test_halt_lines_stop_ngspice_where_halt_end_says(tmp_path, rise, end):
    from benches import spice
    deck = "\n".join([
        "* halt on a lock pin",
        f"vl l 0 pwl(0 0 {rise:.6e} 0 {rise + 1e-9:.6e} 1.2)",
        "abr [l] [lock] adc", ".model adc adc_bridge(in_low=0.6 in_high=0.6 rise_delay=1p fall_delay=1p)",
        "arec [lock] [alock] dac", ".model dac dac_bridge(out_low=0 out_high=1.0 t_rise=20p t_fall=20p)",
        "rl alock 0 1k",
        ".control", "save v(alock)",
        *D.halt_lines("tran 10n 20u 0 10n", 1e-6, 2e-6, 20e-6),
        "rusage tranpoints", "eprvcd lock > halt.vcd", "write halt.raw v(alock)", ".endc", ".end"])
    log = spice.run(deck, tmp_path, "halt")
    t_end = spice.read_raw(tmp_path / "halt.raw")["time"][-1]
    lock = L.read_vcd(tmp_path / "halt.vcd").get("lock", (np.array([0.0]), np.array([0])))
    assert t_end == pytest.approx(end, abs=0.03e-6)
    assert t_end >= D.halt_end(lock, 1e-6, 2e-6, 20e-6) - 1e-9
    assert re.search(r"(?m)^Transient timepoints = \d+", log)


# the tail: 9 from the search at code 63, 7 from the one at the baseline before cp_en (4.48 us)
TAILS = [(0.0, 8), (0.40e-6, 12), (0.52e-6, 10), (0.64e-6, 9),
         (4.22e-6, 8), (4.34e-6, 4), (4.40e-6, 6), (4.46e-6, 7)]


def write_cold_record(folder, t_end, t_entry=4.62e-6, t_lock=4.7e-6, tails=TAILS, tail_bits=4):
    """A cold start's record: the search from 0.227 us, code 35, fb 200 ps late until t_entry and 5 ps
    after it, lock rising at t_lock, the run ending at t_end; the tail code's changes `tails`."""
    ref = 2e-9 + np.arange(int((t_end - 2e-9) * 150e6) + 1) / 150e6
    fb = ref + np.where(ref < t_entry, 200e-12, 5e-12)
    signals = {"refd": ref, "fbd": fb}
    changes = {name: [(0.0, 0)] + [(t, 1) for t in times] + [(t + 1 / 300e6, 0) for t in times]
               for name, times in signals.items()}
    changes["divrst"] = [(0.0, 1), (0.227e-6, 0)]
    for name, t in (("lock", t_lock), ("flock", 4.2e-6), ("cpen", 4.48e-6)):
        changes[name] = [(0.0, 0), (t, 1)]
    changes["calfail"] = [(0.0, 0)]
    for bit in range(6):
        changes[f"bank{bit}"] = [(0.0, (35 >> bit) & 1)]
    for bit in range(tail_bits):
        changes[f"tail{bit}"] = [(t, code >> bit & 1) for t, code in tails]
    codes = {name: chr(33 + k) for k, name in enumerate(changes)}
    events = sorted((t, codes[name], v) for name, pairs in changes.items() for t, v in pairs if t <= t_end)
    lines = ["$timescale 1 fs $end"] + [f"$var wire 1 {c} {name} $end" for name, c in codes.items()]
    lines += ["$enddefinitions $end"]
    for t, c, v in events:
        lines += [f"#{int(round(t * 1e15))}", f"{v}{c}"]
    (folder / "loop.vcd").write_text("\n".join(lines) + "\n")
    t = np.linspace(0, t_end, 2001)
    table = np.stack([t, np.full_like(t, 0.67), np.zeros_like(t), (t >= t_lock).astype(float)], axis=1)
    head = ("Title: cold\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 4\n"
            f"No. Points: {len(t)}\nVariables:\n\t0\ttime\ttime\n\t1\tv(vctrl)\tvoltage\n"
            "\t2\tv(flag)\tvoltage\n\t3\tv(alock)\tvoltage\nBinary:\n")
    (folder / "loop.raw").write_bytes(head.encode() + table.astype(np.float64).tobytes())


def test_cold_figures_of_a_halted_record(tmp_path):
    from model import pll
    halt = (pll.T_RESET, pll.COLD_AFTER)
    write_cold_record(tmp_path, 7.21e-6)
    figures, _ = pll.cold_figures(tmp_path, small_fit(), pll.COLD_CYCLES, halt)
    assert figures["cold_lock_us"] == pytest.approx(4.68, abs=1e-3)      # lock rise, from rst_n
    assert figures["phase_entry_us"] == pytest.approx(4.62 - 0.02, abs=0.007)
    assert figures["cold_run_us"] == pytest.approx(7.21)
    assert figures["code"] == 35 and figures["vctrl_lock_v"] == pytest.approx(0.67)
    assert (figures["tail_code_63"], figures["tail_code"], figures["tail_steps_pump"]) == (9, 7, 0)
    write_cold_record(tmp_path, 7.21e-6, tails=TAILS + [(5.0e-6, 8), (5.5e-6, 7)])
    figures, _ = pll.cold_figures(tmp_path, small_fit(), pll.COLD_CYCLES, halt)
    assert (figures["tail_code_63"], figures["tail_code"], figures["tail_steps_pump"]) == (9, 7, 2)
    # the second search's first trial set on the edge that raises flock, as the logic does
    write_cold_record(tmp_path, 7.21e-6, tails=[(t if t != 4.22e-6 else 4.2e-6, c) for t, c in TAILS])
    figures, _ = pll.cold_figures(tmp_path, small_fit(), pll.COLD_CYCLES, halt)
    assert (figures["tail_code_63"], figures["tail_code"]) == (9, 7)
    write_cold_record(tmp_path, 7.21e-6, tail_bits=3)
    with pytest.raises(L.LockError, match="tail bit"):
        pll.cold_figures(tmp_path, small_fit(), pll.COLD_CYCLES, halt)
    # stopped before lock + 2.5 us, or read as a whole 12 us run: no figure
    write_cold_record(tmp_path, 7.0e-6)
    with pytest.raises(pll.BenchError, match="stopped"):
        pll.cold_figures(tmp_path, small_fit(), pll.COLD_CYCLES, halt)
    write_cold_record(tmp_path, 7.21e-6)
    with pytest.raises(pll.BenchError, match="stopped"):
        pll.cold_figures(tmp_path, small_fit(), pll.COLD_CYCLES)
    # an entry too late for its 2 us hold in the halted record: a short record, run again whole
    write_cold_record(tmp_path, 7.21e-6, t_entry=5.5e-6)
    with pytest.raises(pll.NoLockFigure) as failure:
        pll.cold_figures(tmp_path, small_fit(), pll.COLD_CYCLES, halt)
    assert failure.value.short
    write_cold_record(tmp_path, 12e-6, t_entry=10.5e-6)
    with pytest.raises(pll.NoLockFigure) as failure:
        pll.cold_figures(tmp_path, small_fit(), pll.COLD_CYCLES)
    assert not failure.value.short


# ---- FIT SHARED WITHIN A SIGN-OFF RUN -----------------------------------------------------------

def _shared_setup(folder, corner="tt", netlist_text=".subckt cp a b\n.ends\n"):
    from benches import spice
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("* The cells of bench " + folder.name + "\n" + netlist_text)
    return spice.Setup(corner, 1.2, 27, folder / "header.spice", folder / "cells.spice", folder)


def _whole_fit(corner="tt"):
    from model import fit as F
    return F.Fit({"corner": corner, **{name: {"value": 1.0} for name in F.PARTS}})


def test_netlist_key_ignores_comments_and_sees_content(tmp_path):
    from model import pll
    a = _shared_setup(tmp_path / "model")
    b = _shared_setup(tmp_path / "loop")
    c = _shared_setup(tmp_path / "other", netlist_text=".subckt cp a c\n.ends\n")
    assert pll.netlist_key(a.header, a.netlist) == pll.netlist_key(b.header, b.netlist)
    assert pll.netlist_key(a.header, a.netlist) != pll.netlist_key(c.header, c.netlist)


def test_shared_fit_round_trip_and_refusals(tmp_path):
    from model import pll
    model = _shared_setup(tmp_path / "model")
    loop = _shared_setup(tmp_path / "loop")
    pll.write_fit(model, _whole_fit())
    assert not list((tmp_path / "model").glob("*.part"))
    got = pll.shared_fit(loop, model.folder)
    assert got is not None and got["corner"] == "tt" and got["osc"] == {"value": 1.0}

    # another netlist, another corner, a missing part, a garbled or absent file: measured again
    other = _shared_setup(tmp_path / "other", netlist_text=".subckt cp a c\n.ends\n")
    assert pll.shared_fit(other, model.folder) is None
    ss = _shared_setup(tmp_path / "ss", corner="ss")
    assert pll.shared_fit(ss, model.folder) is None
    part = _whole_fit()
    del part["div"]
    pll.write_fit(model, part)
    assert pll.shared_fit(loop, model.folder) is None
    pll.write_fit(model, _whole_fit())
    (model.folder / pll.FIT_FILE).write_text('{"corner": "tt", ')
    assert pll.shared_fit(loop, model.folder) is None
    assert pll.shared_fit(loop, tmp_path / "nowhere") is None

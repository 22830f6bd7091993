import copy
import math

import numpy as np
import pytest

from model import fit as F
from model import margin as M
from model import pll

# ---- A LOOP WITH A KNOWN MARGIN ---------------------------------------------------------------
# The crossover at the geometric mean of the zero and the pole gives the type II loop's most phase,
# atan((b - 1) / (2 sqrt b)) with b = 1 + C1/C2, less the pump's half-period delay.

FC = 3.0e6
C1, C2_ALL = 28e-12, 1.5e-12
KVCO = 380e6
C_VCO, C_CP = 1.1e-12, 0.1e-12
B = 1 + C1 / C2_ALL
R = math.sqrt(B) / (2 * math.pi * FC * C1)
ICP = (2 * math.pi * FC) ** 2 * (C1 + C2_ALL) * F.N_DIV / math.sqrt(B) / KVCO
PM_KNOWN = math.degrees(math.atan((B - 1) / (2 * math.sqrt(B)))) - 180 * FC / F.F_REF


def known_fit(code=35, icp=ICP, c1=C1):
    """A fit whose oscillator gives F_LOCK at vmid with code, rising KVCO a volt."""
    table = {round(float(v), 6): F.F_LOCK + KVCO * (float(v) - F.VMID) for v in F.V_TABLE}
    c2_lpf = C2_ALL - C_VCO - C_CP - F.WIRE_VCTRL
    return F.Fit({
        "corner": "tt",
        "osc": M.code_law(code, table),
        "cp": F.pump_table(F.V_TABLE, [icp] * len(F.V_TABLE), [icp] * len(F.V_TABLE)),
        "lpf": {"r": R, "c1": c1, "c2": c2_lpf, "worst": 0.0},
        "vctrl_load": {"v": list(F.LOAD_V), "c_vco": [C_VCO] * len(F.LOAD_V), "c_cp": [C_CP] * len(F.LOAD_V)},
    })


def test_margin_of_a_known_loop():
    fit = known_fit()
    code, vctrl = M.lock_point(fit)
    assert code == 35 and vctrl == pytest.approx(F.VMID, abs=1e-6)
    got = M.margin_figures(fit, code, vctrl)
    assert got["phase_margin_deg"] == pytest.approx(PM_KNOWN, abs=0.5)
    assert got["crossover_mhz"] == pytest.approx(FC / 1e6, rel=0.01)
    assert got["kvco_mhz_per_v"] == pytest.approx(KVCO / 1e6, rel=1e-3)
    assert got["icp_ua"] == pytest.approx(ICP * 1e6, rel=1e-9)
    assert got["c1_pf"] == pytest.approx(28.0)
    assert got["c2_pf"] == pytest.approx(1.5)


def test_margin_falls_with_c1_or_icp_divided():
    base = M.margin_figures(known_fit(), 35, F.VMID)["phase_margin_deg"]
    for fit in (known_fit(c1=C1 / 10), known_fit(icp=ICP / 10)):
        got = M.margin_figures(fit, *M.lock_point(fit))["phase_margin_deg"]
        assert got < base - 20
    # C1 a tenth: the zero and the pole close in on each other
    small = M.margin_figures(known_fit(c1=C1 / 10), 35, F.VMID)
    assert small["phase_margin_deg"] < 50 and small["c1_pf"] == pytest.approx(2.8)


def test_the_whole_fit_answers_at_its_calibration():
    # the same loop in a law fitted over the bank, as the model bench writes it
    a, lsb = 1 / 5.0e9 ** 2, 2.7e-22

    def law(code, v):
        return (a + lsb * code - 4.4e-21 * (v - F.VMID)) ** -0.5

    pts = [(c, F.VMID, law(c, F.VMID)) for c in F.CODES] + [(35, float(v), law(35, float(v))) for v in F.V_TABLE]
    fit = known_fit()
    fit["osc"] = F.fit_osc(pts)
    code, vctrl = M.lock_point(fit)
    assert (code, vctrl) == fit.calibration()
    assert M.margin_figures(fit, code, vctrl)["kvco_mhz_per_v"] == pytest.approx(
        F.kvco(fit["osc"], code, vctrl) / 1e6)


# ---- REFUSALS ---------------------------------------------------------------------------------

@pytest.mark.parametrize("part", M.PARTS)
def test_a_missing_part_gives_no_figure(part):
    fit = known_fit()
    del fit[part]
    with pytest.raises(M.MarginError, match=part):
        M.margin_figures(fit, 35, F.VMID)


@pytest.mark.parametrize("garble", [
    lambda f: f["lpf"].update(r="8.6k"),
    lambda f: f["lpf"].pop("c1"),
    lambda f: f["lpf"].update(c1=-28e-12),
    lambda f: f["cp"].update(iup=[float("nan")] * len(F.V_TABLE)),
    lambda f: f["cp"].pop("idn"),
    lambda f: f["osc"].update(g=f["osc"]["g"][:5]),
    lambda f: f["vctrl_load"].update(c_vco=None),
    lambda f: f.update(osc="law"),
])
def test_a_garbled_part_gives_no_figure(garble):
    fit = known_fit()
    garble(fit)
    with pytest.raises(M.MarginError):
        M.margin_figures(fit, *M.lock_point(fit))


def test_a_one_code_law_answers_for_its_code_alone():
    with pytest.raises(M.MarginError, match="code 35 alone"):
        M.margin_figures(known_fit(), 36, F.VMID)
    table = {round(float(v), 6): 4.5e9 for v in F.V_TABLE[:-1]}
    with pytest.raises(M.MarginError, match="lacks"):
        M.code_law(35, table)


def _setup(folder, corner="tt"):
    from benches import spice
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(f"* {corner}\n.param vdd=1.2\n")
    (folder / "cells.spice").write_text("* The cells of bench " + folder.parent.name + "\n.subckt cp a b\n.ends\n")
    return spice.Setup(corner, 1.2, 27, folder / "header.spice", folder / "cells.spice", folder)


def test_the_model_benchs_fit_is_taken_and_a_garbled_one_fails(tmp_path, monkeypatch, capsys):
    model = _setup(tmp_path / "spec/model/tt")
    margin = _setup(tmp_path / "spec/margin/tt")
    fit = known_fit()
    fit["osc"] = F.fit_osc([(c, F.VMID, (4e-20 + 2.7e-22 * c) ** -0.5) for c in F.CODES]
                           + [(35, float(v), (4e-20 + 2.7e-22 * 35 - 4e-21 * (float(v) - F.VMID)) ** -0.5)
                              for v in F.V_TABLE])
    fit.update({"pfd": {}, "div": {}, "preset": {}})
    pll.write_fit(model, fit)

    def no_runs(s):
        raise AssertionError("measured although the model bench's fit was there")

    monkeypatch.setattr(M, "measure_parts", no_runs)
    lines, figures = M.bench(margin)
    assert figures["fit_shared"] == 1 and figures["code"] == fit.calibration()[0]

    # every part there but one of them garbled: the bench exits 1 and prints no figure
    broken = copy.deepcopy(dict(fit))
    broken["cp"] = {"value": 1.0}
    pll.write_fit(model, F.Fit(broken))
    for name, value in (("HEADER", margin.header), ("NETLIST", margin.netlist), ("DIR", margin.folder),
                        ("CORNER", "tt"), ("VDD", "1.2"), ("TEMP", "27")):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))
    assert M.main([]) == 1
    out = capsys.readouterr()
    assert "phase_margin_deg" not in out.out and "margin bench failed" in out.err


# ---- LOCK CODE BY BRACKETING ------------------------------------------------------------------

def _bank(code, top=5.0e9, lsb=2.9e-22, seven=0.0):
    bits = [(code >> i) & 1 for i in range(6)]
    weights = [1, 2, 4, 8, 16, 32 + seven]
    return (top ** -2 + lsb * sum(w * b for w, b in zip(weights, bits))) ** -0.5


def _search(bank, first=M.FIRST_CODE, f_target=F.F_LOCK):
    seen, code = {}, first
    for _ in range(M.SEARCH_RUNS):
        seen[code] = bank(code)
        code = M.next_code(seen, f_target)
        if code is None:
            return M.nearest(seen, f_target), len(seen)
    raise AssertionError(f"no bracket: {seen}")


@pytest.mark.parametrize("target", [3.9e9, 4.17e9, 4.3e9, 4.5e9, 4.503e9, 4.7e9, 4.95e9, 5.1e9])
@pytest.mark.parametrize("first", [32, 0, 63])
def test_the_bracket_finds_the_nearest_code(target, first):
    a = F.fit_osc([(c, F.VMID, _bank(c)) for c in F.CODES]
                  + [(35, float(v), _bank(35) * (1 + 0.08 * (float(v) - F.VMID))) for v in F.V_TABLE])
    code, runs = _search(_bank, first, target)
    assert code == F.nearest_code(a, target)
    assert runs <= 5


def test_the_bracket_refuses_a_bank_that_does_not_fall():
    with pytest.raises(M.MarginError, match="does not fall"):
        M.next_code({30: 4.60e9, 33: 4.61e9})
    with pytest.raises(M.MarginError, match="does not fall"):
        M.next_code({32: 4.52e9, 33: 4.52e9})

"""Run S's phase integrator in ngspice: feedback at f/30, its first edge at the start phase."""

import numpy as np
import pytest

from benches import measure, spice
from model import pll

F_OSC = 4.5e9
START = 0.25


def deck(vctrl, g_top=0.0):
    g = " ".join(f"g{i:02d}={g_top * i / 12:.6e}" for i in range(13))
    return f"""* vcodiv known answer
vc vctrl 0 dc {vctrl}
nvd vctrl fb ph flag vcodivm
.model vcodivm nagare_vcodiv a={F_OSC ** -2:.9e} bank=0 {g} n=30 start={START} vhigh=1.2 sharp=40
.control
tran 5p 40n 0 20p
set filetype=binary
write vcodiv.raw v(fb) v(ph) v(flag)
.endc
.end
"""


@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return pll.compile_va("vcodiv", tmp_path_factory.mktemp("va"))


def run(tmp_path, osdi, text):
    spice.run(text, tmp_path, "vcodiv", osdi=[osdi], minutes=2)
    return spice.read_raw(tmp_path / "vcodiv.raw")


def test_feedback_runs_at_a_thirtieth_and_starts_at_its_phase(tmp_path, osdi):
    w = run(tmp_path, osdi, deck(0.65))
    rises = measure.edges(w["time"], w["v(fb)"], 0.6)
    period = 30 / F_OSC
    assert rises[0] == pytest.approx((1 - START) * period, abs=2e-12)
    assert np.diff(rises) == pytest.approx(np.full(len(rises) - 1, period), abs=2e-12)
    assert w["v(ph)"][-1] / w["time"][-1] == pytest.approx(F_OSC, rel=1e-4)
    assert np.max(np.abs(w["v(flag)"])) == 0


def test_vctrl_moves_the_law_the_right_way_and_flags_the_table(tmp_path, osdi):
    # G rises with vctrl here, so 1/f^2 grows and f falls
    w = run(tmp_path, osdi, deck(0.90, g_top=0.1 * F_OSC ** -2))
    assert w["v(ph)"][-1] / w["time"][-1] == pytest.approx(F_OSC / np.sqrt(1.1), rel=1e-4)
    w = run(tmp_path, osdi, deck(0.95))
    assert np.max(w["v(flag)"]) == pytest.approx(0.05, abs=1e-9)

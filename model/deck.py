import re
from pathlib import Path

import numpy as np

F_REF = 150e6
T_EDGE = 50e-12          # reference edges (10-90 % about 40 ps, as a kit buffer's)
STEPS_PER_CYCLE = 50     # integration: 50 steps an oscillator cycle, for frequency
PS = 1e-12
# The logic's clock-to-output delay (clock tree, kit flop, wire to the divider's p inputs). An estimate
# from the kit's typical flop (0.2 to 0.3 ns) and a short clock tree, used until the routed delay from
# the flow is available; it only needs to fall outside the divider's p sampling window.
LOGIC_T_OUT = 0.5e-9
# A bank bit's settling in the running tank, to within 1 MHz. The oscillator bench's bank_settle_ns
# takes its place once the fit carries it (osc["bank_settle_s"]); until then the plan's bound, which
# every race's wait for the bank is built on.
BANK_SETTLE = 15e-9
BANK_SETTLE_HZ = 1e6
# The amplitude detector's held node, from a tail step to its new level. An estimate until the
# detector's bench measures it; the logic reads the comparator 16 reference cycles (107 ns) after
# each step, so any value below that gives the same search.
DETECTOR_SETTLE = 90e-9
DETECTOR_T_OUT = 100e-12     # comparator's clock-to-output after the reference's rising edge

# Digital nodes that the run records (VCD) for the measures.
RECORD = ("refd", "fbd", "rstn", "upg", "dng", "early", "inwin", "divrst", "cpen", "preset", "oscen",
          "lock", "lol", "flock", "calfail", "wide", "bank5", "bank4", "bank3", "bank2", "bank1",
          "bank0", "p3", "p2", "p1", "p0", "tail3", "tail2", "tail1", "tail0", "amphigh")


class DeckError(ValueError):
    """The deck cannot be written from these inputs."""


def module_ports(text, name="nagare_ctrl"):
    """[(direction, width, port)] of an ANSI-style SystemVerilog module header, in declaration order."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    head = re.search(rf"\bmodule\s+{name}\b\s*(#\s*\(.*?\)\s*)?\((.*?)\)\s*;", text, re.S)
    if not head:
        raise DeckError(f"no ANSI header for module {name}")
    ports, direction, width = [], None, 1
    for item in head[2].split(","):
        item = item.strip()
        m = re.match(r"(input|output|inout)?\s*(wire|logic|reg|var\s+logic)?\s*(signed\s+)?"
                     r"(\[\s*(\d+)\s*:\s*(\d+)\s*\])?\s*([A-Za-z_]\w*)$", item)
        if not m:
            raise DeckError(f"cannot read the port declaration {item!r} of {name}")
        if m[1]:
            direction = m[1]
            width = abs(int(m[5]) - int(m[6])) + 1 if m[4] else 1
        elif m[4]:
            width = abs(int(m[5]) - int(m[6])) + 1
        if direction is None:
            raise DeckError(f"port {m[7]} of {name} has no direction")
        ports.append((direction, width, m[7]))
    return ports


# The logic's ports and the deck's digital nodes. Vectors are listed MSB first, as d_cosim maps them.
REGISTER_NODES = {"reg_addr": [f"ra{i}" for i in range(3, -1, -1)],
                  "reg_wdata": [f"rw{i}" for i in range(15, -1, -1)], "reg_we": ["rwe"]}
LOGIC_INPUTS = {"ref_clk": ["refd"], "fb_clk": ["fbd"], "rst_n": ["rstn"], **REGISTER_NODES,
                "early": ["early"], "inwin": ["inwin"], "amp_high": ["amphigh"]}
QUIET_REGISTERS = {name: ["zero"] * len(nodes) for name, nodes in REGISTER_NODES.items()}
LOGIC_OUTPUTS = {"reg_rdata": [f"rd{i}" for i in range(15, -1, -1)],
                 "bank": ["bank5", "bank4", "bank3", "bank2", "bank1", "bank0"],
                 "p": ["p3", "p2", "p1", "p0"], "tail": ["tail3", "tail2", "tail1", "tail0"],
                 "div_rst": ["divrst"], "cp_en": ["cpen"],
                 "preset": ["preset"], "osc_en": ["oscen"], "lock": ["lock"], "lol": ["lol"],
                 "flock": ["flock"], "cal_fail": ["calfail"], "wide": ["wide"]}


def logic_connections(ports, inputs=LOGIC_INPUTS):
    """The d_cosim instance's input and output node lists for the logic's ports, in its order."""
    ins, outs = [], []
    for direction, width, name in ports:
        table = inputs if direction == "input" else LOGIC_OUTPUTS if direction == "output" else None
        if table is None or name not in table:
            raise DeckError(f"the loop model has no node for the logic's {direction} {name}")
        nodes = table[name]
        if len(nodes) != width:
            raise DeckError(f"the logic's {name} is {width} bits wide; the loop model wires {len(nodes)}")
        (ins if direction == "input" else outs).extend(nodes)
    missing = (set(inputs) | set(LOGIC_OUTPUTS)) - {name for _, _, name in ports}
    if missing:
        raise DeckError(f"the logic lacks the ports {', '.join(sorted(missing))}")
    return ins, outs


def divider_tables(k):
    """d_lut tables of the divider's next state: five counter bits and the feedback flop's input.

    Inputs, LSB first: c0..c4 (count), p0..p3, rs (restart). Next count: 15 + p while restarting or
    at zero, else count - 1. Feedback: high while the next count is at most k and not restarting, so
    the feedback edge's clock comes k cycles before the reload that samples p.
    """
    if not 1 <= k <= 14:
        raise DeckError(f"the sampling point k = {k} is outside 1..14 cycles after the feedback edge")
    bits = [[] for _ in range(6)]
    for index in range(1 << 10):
        c, p, rs = index & 31, (index >> 5) & 15, (index >> 9) & 1
        nxt = 15 + p if rs or c == 0 else c - 1
        fb = int(not rs and nxt <= k)
        for b in range(5):
            bits[b].append(str((nxt >> b) & 1))
        bits[5].append(str(fb))
    return ["".join(t) for t in bits]


def _osc_f(osc, code, v):
    """The osc law, as model/osc.va evaluates it (clamped to the table)."""
    x = min(max(v, osc["vlo"]), osc["vlo"] + 12 * osc["vstep"])
    k = min(int((x - osc["vlo"]) // osc["vstep"]), 11)
    u = (x - osc["vlo"]) / osc["vstep"] - k
    g = osc["g"][k] + (osc["g"][k + 1] - osc["g"][k]) * u
    return (osc["a"] + sum(b * ((code >> i) & 1) for i, b in enumerate(osc["bk"])) + g) ** -0.5


def _lock_v(osc, code):
    """vctrl at which the code gives the lock frequency, by bisection inside the table."""
    lo, hi = osc["vlo"], osc["vlo"] + 12 * osc["vstep"]
    for _ in range(60):
        mid = 0.5 * (lo + hi)
        lo, hi = (mid, hi) if _osc_f(osc, code, mid) < osc["f_lock"] else (lo, mid)
    return 0.5 * (lo + hi)


def bank_time_constants(osc, t_settle=BANK_SETTLE, f=None):
    """Each bank bit's time constant, so that its own frequency step at f (the lock frequency) comes
    within BANK_SETTLE_HZ of its end t_settle after the bit changes."""
    if not t_settle > 0:
        raise DeckError(f"the bank's settling time {t_settle!r} is not a positive number")
    f = osc["f_lock"] if f is None else f
    taus = []
    for weight in osc["bk"]:
        step = abs((f ** -2 + weight) ** -0.5 - f)
        # a step under e MHz would need a time constant longer than the settling time itself
        taus.append(t_settle / max(np.log(step / BANK_SETTLE_HZ), 1.0))
    return taus


def _pwl(xs, ys):
    return ", ".join(f"{x:.6g}, {y:.6g}" for x, y in zip(xs, ys))


def divider_lines(div, f_osc):
    """Deck lines of the divider: digital oclk (tank edges), divrst, p0..p3 in; fbd out. The restart
    and sampling point are set for tank cycles of 1/f_osc (the lock frequency)."""
    # divider: sampling point and restart path (see divider_tables)
    # p is sampled at the first tank edge after the window's end (the latest change, after the
    # feedback edge, that still applies to the count it starts), or 14 tank cycles after the edge
    # when the window runs past that: the counter must pass its feedback count for every modulus.
    # (The chain of 2/3 cells takes its low bits late in the count; the model takes all four at one
    # instant, which changes no count as long as p moves only in the window.)
    t_osc = 1 / f_osc
    k = min(max(int(np.ceil((div["window"][1] + div["delay"]) / t_osc)), 1), 14)
    if k * t_osc - div["delay"] <= LOGIC_T_OUT or div["window"][1] <= LOGIC_T_OUT:
        raise DeckError(f"the logic's p changes {LOGIC_T_OUT * 1e9:.2f} ns after the feedback edge, "
                        f"after the divider's p window closes ({div['window'][1] * 1e9:.2f} ns)")
    d_restart = max(div["b"] + (k + 0.5) * t_osc - div["delay"], PS)

    lut = divider_tables(k)
    lines = [
        f"* ---- divider 16..31: b = {div['b'] * 1e12:.1f} ps, clock-to-feedback {div['delay'] * 1e12:.1f} ps,"
        f" p sampled {k} tank cycles after the feedback edge's clock ----",
        f"adrst divrst rsd buf_restart",
        f".model buf_restart d_buffer(rise_delay={d_restart / PS:.2f}p fall_delay={d_restart / PS:.2f}p)",
        "arsync rsd oclk null null rs rsb dff1p",
        ".model dff1p d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)",
    ]
    names = ["c0", "c1", "c2", "c3", "c4", "fbn"]
    for i, name in enumerate(names):
        lines.append(f"alut{name} [c0 c1 c2 c3 c4 p0 p1 p2 p3 rs] {name}n lut{name}")
        lines.append(f".model lut{name} d_lut(table_values=\"{lut[i]}\" rise_delay=1p fall_delay=1p)")
    for name in names[:5]:
        lines.append(f"aff{name} {name}n oclk null null {name} {name}b dff1p")
    fb_q = max(div["delay"] - 2 * PS, PS)
    lines += [
        f"afffb fbnn oclk null null fbd fbdb dfffb",
        f".model dfffb d_dff(clk_delay={fb_q / PS:.2f}p rise_delay=1p fall_delay=1p ic=0)",
    ]
    return lines


def pfd_lines(pfd):
    """Deck lines of the pfd: digital refd, fbd, wide in; up, dn, early, inwin out."""
    # pfd: the reset pulse is the AND's delay plus the flops' reset delay
    and_delay = max(pfd["t_reset"] - pfd["t_rq"], PS)
    # early's threshold: the feedback lead at which it flips (the DN flop's clock-to-output when
    # the bench does not give it); inwin's windows, narrow and wide, measured or nominal
    t_up, t_dn = pfd["t_cq"], pfd.get("t_cq_dn", pfd["t_cq"])
    t_early = pfd.get("t_early", t_dn)
    windows = [pfd.get("win_narrow", 0.15e-9), pfd.get("win_wide", 0.6e-9)]
    windows = [w if isinstance(w, (list, tuple)) else (w, w) for w in windows]   # (lead, lag)
    lines = [
        f"* ---- pfd: reset pulse {pfd['t_reset'] * 1e12:.1f} ps, clock-to-output {t_up * 1e12:.1f} ps (UP),"
        f" {t_dn * 1e12:.1f} ps (DN); windows (lead, lag) {windows[0][0] * 1e12:.0f}/{windows[0][1] * 1e12:.0f} ps,"
        f" wide {windows[1][0] * 1e12:.0f}/{windows[1][1] * 1e12:.0f} ps ----",
        "aupff one refd null rstp up upb dffup",
        "adnff one fbd null rstp dn dnb dffdn",
        f".model dffup d_dff(clk_delay={max(t_up - PS, PS) / PS:.2f}p reset_delay={max(pfd['t_rq'] - PS, PS) / PS:.2f}p"
        " rise_delay=1p fall_delay=1p ic=0)",
        f".model dffdn d_dff(clk_delay={max(t_dn - PS, PS) / PS:.2f}p reset_delay={max(pfd['t_rq'] - PS, PS) / PS:.2f}p"
        " rise_delay=1p fall_delay=1p ic=0)",
        "aandr [up dn] rstp andrst",
        f".model andrst d_and(rise_delay={and_delay / PS:.2f}p fall_delay=1p)",
        f"* early: the DN flop's state on the reference edge; 1 once fb leads ref by {t_early * 1e12:.1f} ps",
        f"aedc refd refe buf_early_clk",
        f".model buf_early_clk d_buffer(rise_delay={max(t_dn - t_early, PS) / PS:.2f}p"
        f" fall_delay={max(t_dn - t_early, PS) / PS:.2f}p)",
        f"aedd dn dne buf_early_d",
        f".model buf_early_d d_buffer(rise_delay={max(t_early - t_dn, PS) / PS:.2f}p"
        f" fall_delay={max(t_early - t_dn, PS) / PS:.2f}p)",
        "aearly dne refe null null early earlyb dff1p",
        "* inwin: UP and DN both over at ref and at fb, each delayed by the reset pulse plus the window",
        "anact [up dn] nact nor1p",
        ".model nor1p d_nor(rise_delay=1p fall_delay=1p)",
    ]
    # ref side: UP over by ref + lag (fb late, its DN sets the reset); fb side: DN over by fb + lead
    for edge, src, side, t_path in (("r", "refd", 1, t_dn), ("f", "fbd", 0, t_up)):
        for tag, window in zip(("n", "w"), windows):
            d = t_path + pfd["t_reset"] + window[side]
            lines.append(f"ad{edge}{tag} {src} {edge}{tag} buf{edge}{tag}")
            lines.append(f".model buf{edge}{tag} d_buffer(rise_delay={d / PS:.2f}p fall_delay={d / PS:.2f}p)")
        # the window by `wide`: (narrow and not wide) or (wide-window and wide)
        lines.append(f"amux{edge} [{edge}n {edge}w wide] {edge}win lutmux")
        lines.append(f"aiw{edge} nact {edge}win null null iw{edge} iw{edge}b dff1p")
    lines += [
        ".model lutmux d_lut(table_values=\"01010011\" rise_delay=1p fall_delay=1p)",
        "ainwin [iwr iwf] inwin and1p",
    ]
    return lines


def amplitude_table(code):
    """d_lut table of the amplitude comparator. Inputs, LSB first: tail0..tail3, the tank grown (ok);
    1 when the tank is grown and the tail code is at least `code`."""
    if not 0 <= code <= 16:
        raise DeckError(f"the comparator's threshold code {code!r} is outside 0..16")
    return "".join(str(int(index >> 4 and (index & 15) >= code)) for index in range(32))


def detector_lines(code, t_settle=DETECTOR_SETTLE):
    """Deck lines of the amplitude detector: digital tail0..tail3, ampok2, refd in; amphigh out."""
    if not t_settle > 0:
        raise DeckError(f"the detector's settling {t_settle!r} is not a positive time")
    return [
        f"* ---- amplitude detector: high from tail code {code} on, {t_settle * 1e9:.0f} ns after a tail step;"
        " latched on the reference ----",
        "aampc [tail0 tail1 tail2 tail3 ampok2] ampc lutamp",
        f".model lutamp d_lut(table_values=\"{amplitude_table(code)}\" rise_delay=1p fall_delay=1p)",
        "aampd ampc ampd bufdet",
        f".model bufdet d_buffer(rise_delay={t_settle / PS:.0f}p fall_delay={t_settle / PS:.0f}p)",
        "aampl ampd refd null null amphigh amphighb dffamp",
        f".model dffamp d_dff(clk_delay={DETECTOR_T_OUT / PS:.0f}p rise_delay=1p fall_delay=1p ic=0)",
    ]


def blocks(fit):
    """Deck lines of the oscillator, divider, pfd, charge pump and filter, from a fit.

    Digital nodes in: bank0..bank5, oscen, p0..p3, divrst, cpen, preset, wide, refd; out: fbd, early,
    inwin, upg, dng; analog: vctrl (with the lpf cell), ph (phase in cycles), amp, flag.
    """
    osc, cp, pfd, div = fit["osc"], fit["cp"], fit["pfd"], fit["div"]


    code0 = min(range(64), key=lambda c: abs(_osc_f(osc, c, 0.65) - osc["f_lock"]))
    v_load = _lock_v(osc, code0)
    load = fit["vctrl_load"]
    c_load = float(np.interp(v_load, load["v"], np.add(load["c_vco"], load["c_cp"])))
    gparams = " ".join(f"g{i:02d}={v:.9e}" for i, v in enumerate(osc["g"]))
    bparams = " ".join(f"bk{i}={v:.9e}" for i, v in enumerate(osc["bk"]))
    t_settle = osc.get("bank_settle_s", BANK_SETTLE)
    tparams = " ".join(f"tb{i}={v:.4e}" for i, v in enumerate(bank_time_constants(osc, t_settle)))

    lines = [
        "azero zero pdown",
        ".model pdown d_pulldown(load=0)",
        "aone one pup",
        ".model pup d_pullup(load=0)",
        "",
        f"* ---- oscillator: fitted 1/f^2 law, start-up, bank within 1 MHz {t_settle * 1e9:.1f} ns after a change ----",
        f".model oscm nagare_osc a={osc['a']:.9e} {bparams}",
        f"+ {tparams}",
        f"+ {gparams} vlo={osc['vlo']} vstep={osc['vstep']}",
        f"+ vlogic=1.0 vcm={osc['vcm']} vpk={osc['vpk']} tau={osc['tau']:.4e} useed=1e-6",
        "nosc outp outn vctrl b0 b1 b2 b3 b4 b5 en amp flag ph oscm",
        "abank [bank0 bank1 bank2 bank3 bank4 bank5 oscen] [b0 b1 b2 b3 b4 b5 en] dacw",
        ".model dacw dac_bridge(out_low=0 out_high=1.0 t_rise=20p t_fall=20p)",
        "* tank zero crossings, counted once the amplitude is half grown",
        "abrosc [%vd(outp outn)] [oraw] adcosc",
        ".model adcosc adc_bridge(in_low=0 in_high=0 rise_delay=1p fall_delay=1p)",
        "aampok [amp] [ampok2] adcamp",
        ".model adcamp adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)",
        "agate [oraw ampok2] oclk and1p",
        ".model and1p d_and(rise_delay=1p fall_delay=1p)",
        "",
    ]
    lines += divider_lines(div, osc["f_lock"])
    lines += [
        "",
    ]
    lines += pfd_lines(pfd)
    lines += [
        "",
        "* ---- charge pump: fitted UP and DN currents against vctrl; preset to vmid ----",
        "agup [up cpen] upg and1p",
        "agdn [dn cpen] dng and1p",
        "acp [upg dng preset] [upa dna prea] dacsw",
        f".model dacsw dac_bridge(out_low=0 out_high=1.0 t_rise={cp['t_sw'] / PS:.1f}p t_fall={cp['t_sw'] / PS:.1f}p)",
        f"bcp 0 vctrl I = v(upa)*pwl(v(vctrl), {_pwl(cp['vctrl'], cp['iup'])})"
        f" - v(dna)*pwl(v(vctrl), {_pwl(cp['vctrl'], cp['idn'])})",
        "* preset: the measured currents of the bias cell's vmid through the cp's preset gates, each",
        "* into its own node (C1's top plate, vctrl) against that node's voltage",
        f"bpre 0 vc1 I = v(prea)*pwl(v(vc1), {_pwl(fit['preset']['v'], fit['preset']['i_c1'])})",
        f"bprv 0 vctrl I = v(prea)*pwl(v(vctrl), {_pwl(fit['preset']['v'], fit['preset']['i_vctrl'])})",
        "",
        "* ---- loop filter: the lpf cell, with the vctrl net's estimated wire load ----",
        "xlpf vctrl vc1 0 lpf",
        "xwvc vctrl 0 cparasitic c=20f",
        f"* the vco's port and the pump's output at vctrl, taken at {v_load:.3f} V (the lock point of the",
        "* code nearest 4.5 GHz): the parts of C2 outside the lpf cell",
        f"cload vctrl 0 {c_load:.5e}",
        "",
        "* bridged analog copies of the loop's state, for the record",
        "arec [lock flock cpen] [alock aflock acpen] dacw",
    ]
    return lines


def ref_edge(n, t_reset):
    """Time of the reference's n-th rising edge (at the bridge) after rst_n's release, n from 1."""
    t_ref = 1 / F_REF
    first = 2 * t_ref + T_EDGE / 2 + PS
    release = t_reset + 50e-12
    k = int(np.floor((release - first) / t_ref)) + 1
    while first + k * t_ref <= release:
        k += 1
    return first + (k + n - 1) * t_ref


def register_stimulus(writes, t_reset):
    """The d_source file of register writes [(cycle, addr, data)]: each on the cycle-th reference edge
    after rst_n's release, address and data set a quarter period before it and held a quarter after."""
    t_ref = 1 / F_REF
    cycles = [cycle for cycle, _, _ in writes]
    if any(c < 1 for c in cycles) or any(b - a < 1 for a, b in zip(cycles, cycles[1:])):
        raise DeckError(f"register writes need rising cycle numbers from 1 on, one write a cycle: {cycles}")
    for _, addr, data in writes:
        if not (0 <= addr < 16 and 0 <= data < 1 << 16):
            raise DeckError(f"register write {addr}, {data} does not fit 4 address and 16 data bits")

    def row(t, addr, data, we):
        bits = [(addr >> i) & 1 for i in range(3, -1, -1)] + [(data >> i) & 1 for i in range(15, -1, -1)]
        return f"{t:.6e} " + " ".join(f"{b}s" for b in bits + [we])

    rows = [row(0.0, 0, 0, 0)]
    for cycle, addr, data in writes:
        edge = ref_edge(cycle, t_reset)
        rows += [row(edge - t_ref / 4, addr, data, 1), row(edge + t_ref / 4, 0, 0, 0)]
    return "\n".join(rows) + "\n"


SAVED = "v(vctrl) v(amp) v(flag) v(ph) v(alock) v(aflock) v(acpen)"
LOCK_HIGH = 0.7          # v(alock) over this is a high lock pin, clear of the bridge's 0.5 V for unknown


def halt_lines(tran, t_arm, t_after, t_stop):
    """Control lines that run `tran` and stop it t_after past the first time point from t_arm on at
    which the lock pin is high, or at t_stop when lock never comes or comes too late.

    ngspice keeps a met stop condition, so each one is deleted before the run resumes. A resumed run
    prints its progress without a line end, so a bare echo closes the line before rusage.
    """
    if not 0 <= t_arm < t_stop or not t_after > 0:
        raise DeckError(f"the halt needs 0 <= t_arm < t_stop and t_after > 0 (got {t_arm}, {t_after}, {t_stop})")
    return [
        f"stop when time > {t_arm:.6e}",
        tran,
        "delete all",
        f"stop when v(alock) > {LOCK_HIGH}",
        "resume",
        "let halted = time[length(time) - 1]",
        f"if halted < {t_stop * (1 - 1e-9):.9e}",
        f"  let until = halted + {t_after:.6e}",
        f"  if until > {t_stop:.9e}",
        f"    let until = {t_stop:.9e}",
        "  end",
        "  delete all",
        "  set until = $&until",
        "  stop when time > $until",
        "  resume",
        "end",
        "echo",
    ]


def halt_end(lock, t_arm, t_after, t_stop):
    """Where a run with halt_lines(t_arm, t_after) must have reached, from its lock pin's
    (times, values): t_after past the first time from t_arm on that lock is high, or t_stop."""
    times, values = (np.asarray(x) for x in lock)
    k = np.searchsorted(times, t_arm, side="right") - 1
    if k >= 0 and values[k] == 1:
        first = t_arm
    else:
        later = times[(times > t_arm) & (values == 1)]
        first = float(later[0]) if len(later) else None
    return t_stop if first is None else min(first + t_after, t_stop)


def loop_deck(fit, includes, osdi, logic_image, logic_ports, cycles, vdd, tail_code, t_reset=20e-9,
              record=RECORD, raw="loop.raw", vcd="loop.vcd", writes=None, stimulus="registers.txt",
              start=None, steps=STEPS_PER_CYCLE, grid=None, saved=SAVED, halt=None):
    """The deck's text: a start from reset, run for `cycles` reference periods.

    fit: model/fit.py's parameters; includes: s.includes() of the run (models, netlist with lpf);
    osdi: compiled osc.va; logic_image: the compiled logic, a relative lower-case path (ngspice lowers
    the case of sim_args); vdd: the corner's supply; tail_code: the least tail code at which the
    amplitude comparator reads high (the corner's calibrated code). writes: register writes for
    register_stimulus, whose file `stimulus` the caller puts beside the deck (none: the register port
    held at zero).
    start: {node: volts} in place of the cold filter (every other capacitor still starts empty).
    steps: time steps an oscillator cycle at the bank's top. grid: the raw record on this time grid
    (s) in place of every time point. saved: the analog vectors recorded. halt: (t_arm, t_after),
    the run stops t_after past the first time from t_arm on that lock is high (halt_lines).
    """
    if logic_image != logic_image.lower() or Path(logic_image).is_absolute():
        raise DeckError(f"the logic image {logic_image!r} must be a relative lower-case path")
    if not 10 <= steps <= 400:
        raise DeckError(f"{steps} steps an oscillator cycle is outside 10..400")
    t_ref = 1 / F_REF
    t_stop = cycles * t_ref
    t_max = 1 / (steps * fit["osc"]["f_max"])
    tran = f"tran {grid or t_max:.4e} {t_stop:.6e} 0 {t_max:.4e} uic"
    if halt is not None:
        if grid:
            raise DeckError("a run that halts early cannot be linearized: linearize fills the grid to the stop time")
        if "v(alock)" not in saved.split():
            raise DeckError("a run that halts on lock must save v(alock)")
        tran_lines = halt_lines(tran, *halt, t_stop)
    else:
        tran_lines = [tran]

    ins, outs = logic_connections(logic_ports, LOGIC_INPUTS if writes is not None
                                  else {**LOGIC_INPUTS, **QUIET_REGISTERS})
    lines = [
        "* nagare-spread loop model: " + ("cold start from reset" if start is None else "started at the lock point")
        + " (written by model/deck.py)",
        includes.rstrip(),
        "",
        "* ---- reference: 150 MHz, real edges ----",
        f"vref refa 0 pulse(0 {vdd} {2 * t_ref:.6e} {T_EDGE:.3e} {T_EDGE:.3e} {t_ref / 2 - T_EDGE:.6e} {t_ref:.9e})",
        "* rst_n falls at 1 ns, so that Icarus sees the asynchronous reset as an edge, and rises at t_reset",
        f"vrst rsta 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 {t_reset:.4e} 0 {t_reset + 100e-12:.4e} {vdd})",
        f"abrref [refa rsta] [refd rstn] adcref",
        f".model adcref adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
    ]
    if writes is not None:
        nodes = [n for name in ("reg_addr", "reg_wdata", "reg_we") for n in REGISTER_NODES[name]]
        lines += [
            f"* ---- register writes ({len(writes)}) from {stimulus} ----",
            f"aregs [{' '.join(nodes)}] regsrc",
            f".model regsrc d_source(input_file=\"{stimulus}\")",
        ]
    lines += blocks(fit)
    lines += ["", *detector_lines(tail_code)]
    lines += [
        "",
        f"* ---- logic through d_cosim and Icarus; outputs {LOGIC_T_OUT * 1e12:.0f} ps after their clock ----",
        f"alogic [{' '.join(ins)}] [{' '.join(outs)}] logicm",
        f".model logicm d_cosim simulation=\"ivlng\" sim_args=[\"{logic_image}\"] delay={LOGIC_T_OUT / PS:.1f}p",
        "",
    ]
    if start:
        lines.append(".ic " + " ".join(f"v({node})={volts:.5f}" for node, volts in start.items()))
    lines += [
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        f"save {saved}",
        *tran_lines,
        "rusage tranpoints traniter trantime",
        f"eprvcd {' '.join(record)} > {vcd}",
        *(["linearize " + saved] if grid else []),
        "set filetype=binary",
        f"write {raw} {saved}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_pwl(t_first, t_step, f_before, f_after, t_stop, vdd, edge=T_EDGE):
    """PWL points of a reference clock with edge-long ramps, rising edges at t_first + k/f_before
    until t_step and at 1/f_after spacing after it (phase continuous), 50 % duty, to past t_stop."""
    if not 0 < edge < 0.25 / max(f_before, f_after) or t_first <= edge:
        raise DeckError("the reference's edges do not fit its period or its start")
    pts, t, period = [(0.0, 0.0)], t_first, 1 / f_before
    while t < t_stop + period:              # edges past the run's end: no edge goes missing in it
        for at, lo, hi in ((t, 0.0, vdd), (t + period / 2, vdd, 0.0)):
            pts += [(at - edge / 2, lo), (at + edge / 2, hi)]
        t += period
        if t >= t_step:
            period = 1 / f_after
    return pts


def step_deck(fit, includes, osdi, code, v0, t_release, t_first_ref, t_step, t_stop, vdd,
              f_after=0.99 * F_REF, raw="step.raw", vcd="step.vcd", f_before=F_REF, vc1=None):
    """The model started in lock at (code, v0), with a reference step from 150 MHz to f_after at t_step.

    The logic's outputs hold still in lock with spread off, so they are static digital levels here
    (code, p = 14, pump on, preset off, narrow window); the divider is released once at t_release and
    the reference's first edge comes at t_first_ref. vctrl and the filter start at v0 (.ic, from the
    operating point), or C1 at vc1 when given.
    """
    t_max = 1 / (STEPS_PER_CYCLE * fit["osc"]["f_max"])
    levels = {f"bank{i}": (code >> i) & 1 for i in range(6)}
    levels.update({"p0": 0, "p1": 1, "p2": 1, "p3": 1, "cpen": 1, "preset": 0, "wide": 0,
                   "lock": 0, "flock": 0})
    pts = reference_pwl(t_first_ref, t_step, f_before, f_after, t_stop, vdd)
    pwl = [f"+ {t:.6e} {v:.4g}" for t, v in pts]
    lines = [
        f"* nagare-spread loop model: in lock at code {code}, {v0:.4f} V; reference step at "
        f"{t_step * 1e6:.3f} us to {f_after / 1e6:.3f} MHz (written by model/deck.py)",
        includes.rstrip(),
        "",
        "* ---- reference: 150 MHz, then the step, real edges ----",
        "vref refa 0 pwl(",
        *pwl,
        "+ )",
        f"vosc osca 0 pwl(0 0 1n 0 1.1n {vdd})",
        f"vdrs drsa 0 pwl(0 {vdd} {t_release:.6e} {vdd} {t_release + 100e-12:.6e} 0)",
        "abrref [refa osca drsa] [refd oscen divrst] adcref",
        f".model adcref adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p)",
        "* ---- the logic's outputs in lock, static ----",
        *[f"as{name} {'one' if level else 'zero'} {name} buf1p" for name, level in levels.items()],
        ".model buf1p d_buffer(rise_delay=1p fall_delay=1p)",
    ]
    lines += blocks(fit)
    lines += [
        f".ic v(vctrl)={v0:.5f}" + (f" v(vc1)={vc1:.5f}" if vc1 is not None else ""),
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {osdi}",
        "save v(vctrl) v(ph) v(flag)",
        f"tran {t_max:.4e} {t_stop:.6e} 0 {t_max:.4e}",
        "rusage tranpoints traniter trantime",
        f"eprvcd refd fbd upg dng > {vcd}",
        "set filetype=binary",
        f"write {raw} v(vctrl) v(ph) v(flag)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"

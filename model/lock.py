"""Lock figures of a loop-model run: digital edges from its VCD record, and the lock time.

lock_time: the later of (1) the last entry into +-window phase error, held from there to the run's end
for at least `hold`, and (2) the last rise of the lock pin, which must stay high to the end. Times are
measured from the release of reset. Anything that cannot give the figure raises LockError.
"""

import re

import numpy as np

from benches.measure import phase_errors

WINDOW = 50e-12
HOLD = 2e-6


class LockError(ValueError):
    """The run gives no lock figure."""


def read_vcd(path):
    """{signal: (times in s, values 0/1, -1 for x or z)} of a VCD file of one-bit signals."""
    text = open(path, errors="replace").read()
    scale = re.search(r"\$timescale\s+(\d+)\s*(s|ms|us|ns|ps|fs)\s+\$end", text)
    if not scale:
        raise LockError(f"{path}: no $timescale")
    unit = float(scale[1]) * {"s": 1, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}[scale[2]]
    names = dict(re.findall(r"\$var\s+\w+\s+1\s+(\S+)\s+(\S+)\s+\$end", text))
    if not names or "$enddefinitions" not in text:
        raise LockError(f"{path}: no one-bit signals declared")
    body = text.split("$enddefinitions", 1)[1].split("$end", 1)[1]
    changes = {code: ([], []) for code in names}
    now = 0.0
    for token in body.split():
        if token.startswith("#"):
            try:
                now = int(token[1:]) * unit
            except ValueError:
                raise LockError(f"{path}: bad time stamp {token!r}") from None
        elif token in ("$dumpvars", "$end", "$dumpall", "$dumpon", "$dumpoff"):
            continue
        elif token[0] in "01xXzZ" and token[1:] in changes:
            times, values = changes[token[1:]]
            times.append(now)
            values.append({"0": 0, "1": 1}.get(token[0], -1))
        else:
            raise LockError(f"{path}: cannot read {token!r}")
    return {names[c]: (np.array(t), np.array(v, int)) for c, (t, v) in changes.items()}


def rising(signal):
    """Times where a (times, values) signal goes from 0 to 1."""
    t, v = signal
    if len(t) == 0:
        return np.array([])
    prev = np.concatenate([[-1], v[:-1]])
    return t[(v == 1) & (prev == 0)]


def falling(signal):
    """Times where a (times, values) signal goes from 1 to 0."""
    t, v = signal
    if len(t) == 0:
        return np.array([])
    prev = np.concatenate([[-1], v[:-1]])
    return t[(v == 0) & (prev == 1)]


def entry_time(ref, errors, t_end, window=WINDOW, hold=HOLD):
    """The reference edge from which every phase error stays within +-window to the run's end."""
    ref, errors = np.asarray(ref, float), np.asarray(errors, float)
    if ref.shape != errors.shape or len(ref) == 0:
        raise LockError("reference edges and phase errors must pair one to one")
    outside = np.nonzero(~(np.abs(errors) <= window))[0]
    if len(outside) and outside[-1] == len(ref) - 1:
        raise LockError(f"the last phase error ({errors[-1] * 1e12:.1f} ps) lies outside +-{window * 1e12:.0f} ps")
    t = ref[outside[-1] + 1] if len(outside) else ref[0]
    if t_end - t < hold:
        raise LockError(f"the phase error entered +-{window * 1e12:.0f} ps at {t * 1e6:.3f} us, held only "
                        f"{(t_end - t) * 1e6:.3f} us of the {hold * 1e6:.1f} us asked")
    return float(t)


def lock_rise(signal, t_end):
    """The last rise of the lock pin, which must stay high to the run's end."""
    t, v = signal
    rises = rising(signal)
    if len(rises) == 0:
        raise LockError("lock never rose")
    if v[-1] != 1 or t[-1] > t_end:
        raise LockError("lock did not stay high to the run's end")
    return float(rises[-1])


def lock_time(ref, fb, lock, t_release, t_end, window=WINDOW, hold=HOLD):
    """{lock_us, entry_us, lock_rise_us, worst_tail_ps} from reference and feedback edge times and the
    lock pin's (times, values), all measured from t_release (reset released)."""
    ref, fb = np.asarray(ref, float), np.asarray(fb, float)
    if len(ref) < 2 or len(fb) < 2:
        raise LockError("too few reference or feedback edges")
    errors = phase_errors(ref, fb)
    entry = entry_time(ref, errors, t_end, window, hold)
    rise = lock_rise(lock, t_end)
    tail = errors[ref >= entry]
    return {"lock_us": (max(entry, rise) - t_release) * 1e6, "entry_us": (entry - t_release) * 1e6,
            "lock_rise_us": (rise - t_release) * 1e6,
            "worst_tail_ps": float(tail[np.argmax(np.abs(tail))]) * 1e12}


def bank_codes(waves, settle=1e-9):
    """[(time, code)] each time the bank code bank5..bank0 takes a new value; bits that change within
    `settle` of each other count as one change (the last time). An unknown bit gives no code."""
    return bus_codes(waves, "bank", 6, settle)


def tail_codes(waves, settle=1e-9):
    """[(time, code)] of the tail code tail3..tail0, as bank_codes."""
    return bus_codes(waves, "tail", 4, settle)


def bus_codes(waves, name, width, settle=1e-9):
    try:
        bits = [waves[f"{name}{i}"] for i in range(width)]
    except KeyError as missing:
        raise LockError(f"the record lacks the {name} bit {missing}") from None
    times = np.unique(np.concatenate([b[0] for b in bits]))
    codes = []
    for t in times:
        code = 0
        for i, (bt, bv) in enumerate(bits):
            j = np.searchsorted(bt, t, side="right") - 1
            if j < 0 or bv[j] < 0:
                code = None
                break
            code |= int(bv[j]) << i
        if code is None:
            continue
        if codes and t - codes[-1][0] < settle:
            codes[-1] = (t, code)
            if len(codes) > 1 and codes[-2][1] == code:
                codes.pop()
        elif not codes or codes[-1][1] != code:
            codes.append((t, code))
    return codes

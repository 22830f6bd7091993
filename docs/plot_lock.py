import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from benches import spice  # noqa: E402
from benches.settle import LAST  # noqa: E402

# raw file: title of the run that wrote it
RUNS = {
    "settle.raw": "Run S: pfd, cp, lpf and bias on transistors, oscillator and divider behavioural (fitted)",
    "deck_a.raw": "Deck A: the whole loop on transistors",
}


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: plot_lock.py RUN_FOLDER OUT.png [RUN NAME]")
    folder, out, run = Path(argv[0]), Path(argv[1]), " ".join(argv[2:])
    raws = [name for name in RUNS if (folder / name).is_file()]
    if len(raws) != 1 or not (folder / "phase_error.csv").is_file():
        raise SystemExit(f"{folder} must hold phase_error.csv and one of {', '.join(RUNS)}: run the loop bench first")
    w = spice.read_raw(folder / raws[0])
    table = np.loadtxt(folder / "phase_error.csv", delimiter=",", ndmin=2)
    if table.shape[1] != 2 or len(table) < LAST + 1:
        raise SystemExit(f"{folder / 'phase_error.csv'} does not hold a phase error per reference edge")
    ref, err = table[:, 0], table[:, 1]
    corner = folder.parent.name if folder.name == "run_s" else folder.name

    # PLOT
    fig, (a, b) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
    a.plot(w["time"] * 1e6, w["v(vctrl)"], lw=0.8)
    a.set_ylabel("vctrl (V)")
    a.set_title(f"{RUNS[raws[0]]}, {corner}\nschematic, estimated wire loads" + (f"; {run}" if run else ""),
                fontsize=8)
    b.plot(ref * 1e6, err * 1e12, ".-", ms=3, lw=0.6)
    b.plot(ref[-LAST:] * 1e6, err[-LAST:] * 1e12, ".", ms=4, color="C3", label=f"last {LAST} cycles (judged)")
    for y in (-50, 50):
        b.axhline(y, color="gray", lw=0.6, ls="--")
    b.set_ylabel("fb - ref (ps)")
    b.set_xlabel("time (us)")
    b.set_ylim(min(-150, float(np.min(err)) * 1e12 * 1.1), max(150, float(np.max(err)) * 1e12 * 1.1))
    b.legend(fontsize=8, loc="upper right")
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])

import re
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

COLOURS = {"tt": "black", "ss": "C0", "ff": "C3", "ss_cold": "C2", "ff_hot": "C1", "ff_wcs": "C4", "ss_bcs": "C5"}


def samples(folder):
    """{corner: [(seed, clkp, clkn)]} from the command.log of every sample of a signoff run."""
    found = {}
    for log in sorted(Path(folder).glob("spec/buffer/*_sample_*/command.log")):
        corner, seed = re.fullmatch(r"(.+)_sample_(\d+)", log.parent.name).groups()
        duty = [float(v) for v in re.findall(r"(?m)^duty_pct = ([-+0-9.eE]+)$", log.read_text())]
        if len(duty) != 2:
            raise SystemExit(f"{log} holds no duty for both outputs: the sample failed")
        found.setdefault(corner, []).append((int(seed), *duty))
    return found


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: outbuf_duty.py OUT.png 'RUN NAME' SIGNOFF_OUT_FOLDER...")
    out, run = Path(argv[0]), argv[1]
    corners = {}
    for folder in argv[2:]:
        got = samples(folder)
        if not got:
            raise SystemExit(f"{folder} holds no buffer samples")
        corners.update(got)

    # PLOT
    fig, ax = plt.subplots(figsize=(7.6, 3.4))
    ax.axhspan(47, 53, color="0.9", zorder=0)
    for corner, rows in corners.items():
        rows.sort()
        seeds = [r[0] for r in rows]
        colour = COLOURS.get(corner, "gray")
        ax.plot(seeds, [r[1] for r in rows], "o", ms=4, color=colour, label=f"{corner} clkp")
        ax.plot(seeds, [r[2] for r in rows], "x", ms=5, color=colour, label=f"{corner} clkn")
    ax.set_xlim(0, 31)
    ax.set_ylim(46, 54)
    ax.set_xlabel("mismatch sample (seed)")
    ax.set_ylabel("duty at vdd/2 (%)")
    ax.set_title("\n".join(["outbuf on the vco tank, 50 fF loads, schematic", *textwrap.wrap(run, 90)]), fontsize=8)
    ax.legend(fontsize=6, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    fig.tight_layout()
    fig.savefig(out, dpi=100)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(sys.argv[1:])

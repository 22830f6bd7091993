"""ngspice runs for the project's bench scripts.

Under `signoff` a command bench gets the corner's model header in $SIGNOFF_HEADER, the listed cells in
$SIGNOFF_NETLIST and its run folder in $SIGNOFF_DIR. Run by hand (`python3 benches/X.py --corner tt`),
the same three are written here from the corner tables below, which repeat the locked corners of the
specification (typical, slow-hot-low, fast-cold-high) and the crossings of its ranges.

Every run is one ngspice process with one thread; a run that reports an error, stops early or leaves
no output raises SpiceError, never a figure.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"
STDCELL = PDK / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# name: (process, vdd, temp, passives) as in the locked corners.
CORNERS = {
    "tt": ("tt", 1.2, 27, "typ"),
    "ss": ("ss", 1.14, 125, "wcs"),
    "ff": ("ff", 1.26, -40, "bcs"),
}
# the crossings of process, supply, temperature and passives, as in signoff/crossings
CROSSINGS = {
    "ss_cold": ("ss", 1.14, -40, "wcs"),
    "ff_hot": ("ff", 1.14, 125, "bcs"),
    "ff_wcs": ("ff", 1.26, -40, "wcs"),
    "ss_bcs": ("ss", 1.14, 125, "bcs"),
}
POINTS = {**CORNERS, **CROSSINGS}

ERRORS = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                    r"no such command|unable to open|undefined parameter|too (few|many) parameters|"
                    r"could not find a valid modelname|unknown subckt|is not a valid .* line|source stepping failed", re.I | re.M)


class SpiceError(RuntimeError):
    """A simulation that failed: its figures must not be used."""


class Setup:
    """Where a bench script runs: the corner, its header and netlist, and its folder."""

    def __init__(self, corner, vdd, temp, header, netlist, folder, seed=None):
        self.corner, self.vdd, self.temp = corner, float(vdd), float(temp)
        self.header, self.netlist, self.folder = Path(header), Path(netlist), Path(folder)
        self.seed = seed

    def includes(self):
        """The lines that load the corner's models and the cells under test, for a deck of this run."""
        return f'.include "{self.header}"\n.include "{self.netlist}"\n.include "{STDCELL}"\n'


def hand_header(corner, seed=None):
    process, vdd, temp, passive = POINTS[corner]
    end = "_mismatch" if seed else ""
    lines = [f".lib {MODELS}/cornerMOSlv.lib mos_{process}{end}",
             f".lib {MODELS}/cornerMOShv.lib mos_{process}{end}",
             f".lib {MODELS}/cornerRES.lib res_{passive}{end}",
             f".lib {MODELS}/cornerCAP.lib cap_{passive}{end}",
             f".lib {MODELS}/cornerHBT.lib hbt_{passive}{end}",
             f".lib {MODELS}/cornerDIO.lib dio_{process if process != 'tt' else 'tt'}",
             f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def setup(name, cells, argv=None):
    """The run's Setup: signoff's, or by hand from --corner NAME [--seed N] and the files cells/NAME.spice."""
    if os.environ.get("SIGNOFF_HEADER"):
        env = os.environ
        return Setup(env["SIGNOFF_CORNER"], env["SIGNOFF_VDD"], env["SIGNOFF_TEMP"], env["SIGNOFF_HEADER"],
                     env["SIGNOFF_NETLIST"], env["SIGNOFF_DIR"], env.get("SIGNOFF_SEED") or None)
    argv = list(sys.argv[1:] if argv is None else argv)
    corner = argv[argv.index("--corner") + 1] if "--corner" in argv else "tt"
    seed = int(argv[argv.index("--seed") + 1]) if "--seed" in argv else None
    if corner not in POINTS:
        raise SystemExit(f"unknown corner {corner!r}; the corners are {', '.join(POINTS)}")
    folder = ROOT / "build/run" / name / (corner + (f"_s{seed}" if seed else ""))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(hand_header(corner, seed))
    texts = []
    for cell in cells:
        path = ROOT / "cells" / f"{cell}.spice"
        if not path.is_file():
            raise SystemExit(f"cells/{cell}.spice is missing")
        texts.append(path.read_text())
    (folder / "cells.spice").write_text("\n".join(texts))
    _, vdd, temp, _ = POINTS[corner]
    return Setup(corner, vdd, temp, folder / "header.spice", folder / "cells.spice", folder, seed)


def _spiceinit(folder, osdi=()):
    """A start-up file for runs outside signoff: the kit's compiled models, one thread."""
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10",
             *(f"osdi '{path}'" for path in sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi")))]
    lines += [f"osdi '{path}'" for path in osdi]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, stem, osdi=(), minutes=30, raw=None):
    """Run a deck (its whole text) as folder/stem.sp; return the log. Raises SpiceError on any failure.

    raw: a file name in folder for a batch deck with no .control block, whose saved vectors ngspice
    then writes to that file point by point as the run goes (ngspice -r).
    """
    folder = Path(folder).resolve()  # ngspice runs in it: every path handed on must be absolute
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{stem}.sp"
    path.write_text(deck if deck.rstrip().lower().endswith(".end") else deck.rstrip() + "\n.end\n")
    env = dict(os.environ, PDK="ihp-sg13g2", OPENBLAS_NUM_THREADS="1", OMP_NUM_THREADS="1")
    if not os.environ.get("SPICE_USERINIT_DIR") or osdi:
        # Outside signoff, or where this run needs more compiled models than signoff's start-up file loads.
        init = folder / f"{stem}.init"
        init.mkdir(exist_ok=True)
        _spiceinit(init, osdi)
        env["SPICE_USERINIT_DIR"] = str(init)
    try:
        done = subprocess.run(["ngspice", "-b", *(["-r", raw] if raw else []), path.name], cwd=folder, env=env, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice had not finished after {minutes} minutes") from None
    # The two streams apart, output first: merged into one pipe, a note on stderr can land inside a
    # line that the deck echoes on stdout, and the line is then lost to the parser.
    log = done.stdout.decode(errors="replace") + "\n" + done.stderr.decode(errors="replace")
    (folder / f"{stem}.log").write_text(log)
    bad = [line.strip() for line in log.split("\n") if ERRORS.search(line)]
    if done.returncode or bad:
        raise SpiceError(f"{path}: ngspice exit {done.returncode}: {'; '.join(bad[:3]) or log[-300:]}")
    return log


def measures(log, names):
    """{name: value} for each name that a .meas or print wrote; a failed or missing one raises SpiceError."""
    found = {}
    for name in names:
        hits = re.findall(rf"(?im)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)(?=\s|$)", log)
        if not hits or re.search(rf"(?im)^\s*{re.escape(name)}\s*=\s*failed|measure\s+{re.escape(name)}\b.*fail", log):
            raise SpiceError(f"the measure {name} failed or was not printed")
        found[name] = float(hits[-1])
    return found


def read_raw(path):
    """{vector name (lower case): numpy array} of a binary ngspice raw file; the last plot wins a name."""
    data = Path(path).read_bytes()
    vectors, at = {}, 0
    while at < len(data):
        end = data.find(b"Binary:\n", at)
        if end < 0:
            if data[at:].strip():
                raise SpiceError(f"{path}: no Binary: section after byte {at}")
            break
        head = data[at:end].decode(errors="replace")
        try:
            count = int(re.search(r"No\. Variables:\s*(\d+)", head)[1])
            points = int(re.search(r"No\. Points:\s*(\d+)", head)[1])
        except TypeError:
            raise SpiceError(f"{path}: a plot header lacks its counts") from None
        names = re.findall(r"(?m)^\s+\d+\s+(\S+)\s+\S+", head.split("Variables:", 2)[-1])
        if len(names) != count:
            raise SpiceError(f"{path}: {count} variables announced, {len(names)} named")
        complex_ = "complex" in re.search(r"Flags:\s*(.*)", head)[1]
        kind = np.complex128 if complex_ else np.float64
        start = end + len(b"Binary:\n")
        size = points * count * np.dtype(kind).itemsize
        if start + size > len(data):
            raise SpiceError(f"{path}: the data stop short ({len(data) - start} of {size} bytes)")
        table = np.frombuffer(data, kind, points * count, start).reshape(points, count)
        for index, name in enumerate(names):
            vectors[name.lower()] = table[:, index].real.copy() if not complex_ else table[:, index].copy()
        at = start + size
    if not vectors:
        raise SpiceError(f"{path}: no plot in the file")
    return vectors

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
# Under signoff the bench works in its own run folder; by hand in build/run/logic.
RUN = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "run" / "logic"
RTL = [ROOT / "rtl" / f for f in (
    "nagare_sync2.sv", "nagare_rst_sync.sv", "nagare_mash.sv", "nagare_fb.sv", "nagare_ctrl.sv")]
TB = ROOT / "tests" / "rtl"

# name: (bench files, parameter overrides)
BENCHES = {
    "mash": (["tb_mash.sv"], {}),
    # the logic's defaults at the least measured lateness of the race (ff, b_min 1.19 ns) ...
    "search": (["pll_beh.sv", "tb_search.sv"], {}),
    # ... and at the most (ss, 1.91 ns; b up to 2.13 ns with the wait for an oscillator edge)
    "search_ss": (["pll_beh.sv", "tb_search.sv"], {"tb_search.B_MIN": "1.91", "tb_search.LABEL": '"ss"'}),
    # 200 seeded random targets over the bank, at both
    "search_stat": (["pll_beh.sv", "tb_search_stat.sv"], {}),
    "search_stat_ss": (["pll_beh.sv", "tb_search_stat.sv"],
                       {"tb_search_stat.B_MIN": "1.91", "tb_search_stat.LABEL": '"ss"'}),
    "phase": (["pll_beh.sv", "tb_phase.sv"], {}),
    # the phase step with the fraction's offset at 1 (N = 29 a cycle) instead of 0.47
    "phase_f0": (["pll_beh.sv", "tb_phase.sv"], {"tb_phase.F_PH": "0", "tb_phase.LABEL": '"F0"'}),
    "reset": (["tb_reset.sv"], {}),
    "loop": (["pll_beh.sv", "tb_loop.sv"], {}),
    "amp": (["pll_beh.sv", "tb_amp.sv"], {}),
    "spread": (["pll_beh.sv", "tb_spread.sv"], {}),
}

# the random-target benches run as shards of 50 cases side by side
SHARDED = {"search_stat": "tb_search_stat", "search_stat_ss": "tb_search_stat"}
SHARD_CASES = 50
TOTAL_CASES = 200


class BenchError(RuntimeError):
    pass


def figure(text, name):
    """The integer printed as `name = N` (the last one); raises if it is missing."""
    found = re.findall(rf"^{name} = (-?\d+)\s*$", text, re.M)
    if not found:
        raise BenchError(f"no figure {name}")
    return int(found[-1])


def judge(text):
    """Figures and verdict of one bench's output; raises on garbled or missing output."""
    lines = [l for l in text.splitlines() if l.strip()]
    fails = [l for l in lines if l.startswith("FAIL")]
    verdicts = [l for l in lines if l.strip() in ("PASS", "FAIL")]
    if not verdicts:
        raise BenchError("no PASS or FAIL line")
    res = {"failures": figure(text, "failures"), "cases": figure(text, "cases")}
    if "unknown_outputs =" in text:
        res["unknown_outputs"] = figure(text, "unknown_outputs")
    res["passed"] = verdicts[-1].strip() == "PASS" and not fails and res["failures"] == 0 \
        and res["cases"] > 0 and res.get("unknown_outputs", 0) == 0
    res["fail_lines"] = fails
    return res


def shards(name):
    """(run name, extra parameters) for each process a bench runs as."""
    if name not in SHARDED:
        return [(name, {})]
    top = SHARDED[name]
    return [(f"{name}_{first}", {f"{top}.FIRST": str(first), f"{top}.N_CASES": str(SHARD_CASES)})
            for first in range(0, TOTAL_CASES, SHARD_CASES)]


def merge(parts):
    """One bench's result from its shards' results, in shard order."""
    if len(parts) == 1:
        return parts[0]
    res = {"failures": sum(p["failures"] for p in parts), "cases": sum(p["cases"] for p in parts),
           "passed": all(p["passed"] for p in parts),
           "fail_lines": [line for p in parts for line in p["fail_lines"]],
           "log": "".join(p["log"] for p in parts)}
    if any("unknown_outputs" in p for p in parts):
        res["unknown_outputs"] = sum(p.get("unknown_outputs", 0) for p in parts)
    return res


def run_bench(name, run=None, extra=None):
    files, params = BENCHES[name]
    params = {**params, **(extra or {})}
    run = run or name
    RUN.mkdir(parents=True, exist_ok=True)
    vvp = RUN / f"{run}.vvp"
    cmd = ["iverilog", "-g2012", "-o", str(vvp)]
    for k, v in params.items():
        cmd.append(f"-P{k}={v}")
    cmd += [str(f) for f in RTL] + [str(TB / f) for f in files]
    comp = subprocess.run(cmd, capture_output=True, text=True)
    if comp.returncode != 0:
        raise BenchError(f"{run}: iverilog failed:\n{comp.stderr}")
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=RUN)
    (RUN / f"{run}.log").write_text(sim.stdout + sim.stderr)
    if sim.returncode != 0:
        raise BenchError(f"{run}: vvp exited {sim.returncode}:\n{sim.stderr}")
    if "$finish called" not in sim.stdout + sim.stderr:
        raise BenchError(f"{run}: the bench did not reach $finish")
    res = judge(sim.stdout)
    res["log"] = sim.stdout
    return res


def synth():
    """Yosys: read_slang, synth, dfflibmap and abc on the kit's typ Liberty; cell count, area."""
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / \
        "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    if not lib.is_file():
        raise BenchError(f"no Liberty at {lib}")
    RUN.mkdir(parents=True, exist_ok=True)
    script = RUN / "synth.ys"
    script.write_text("\n".join([
        f"read_liberty -lib {lib}",
        "read_slang " + " ".join(str(f) for f in RTL) + " --top nagare_ctrl",
        "synth -top nagare_ctrl -flatten",
        f"dfflibmap -liberty {lib}",
        f"abc -liberty {lib}",
        "opt_clean",
        "check -assert",
        f"stat -liberty {lib}",
    ]) + "\n")
    log = RUN / "synth.log"
    r = subprocess.run(["yosys", "-q", "-l", str(log), "-s", str(script)],
                       capture_output=True, text=True)
    if r.returncode != 0:
        raise BenchError(f"yosys failed:\n{r.stdout}\n{r.stderr}")
    text = log.read_text()
    stat = text[text.rindex("Printing statistics"):]
    cells = re.search(r"^\s+(\d+)\s+\S+\s+cells\s*$", stat, re.M)
    area = re.search(r"Chip area for module '\\nagare_ctrl': ([\d.]+)", stat)
    if not cells or not area:
        raise BenchError("no cell count or area in the Yosys log")
    generic = re.findall(r"^\s+\d+\s+\S+\s+\$_\w+", stat, re.M)
    if generic:
        raise BenchError(f"cells left unmapped: {generic}")
    return {"cells": int(cells.group(1)), "area_um2": float(area.group(1))}


def bench_failures(res):
    """A judged bench's failures: its own figure, but at least one for each FAIL line, and at least
    one when its verdict is not PASS, whatever its own figure says."""
    if res["passed"]:
        return res["failures"]
    return max(res["failures"], len(res["fail_lines"]), 1)


def main():
    total = {"failures": 0, "cases": 0, "unknown_outputs": 0}
    crashed = False

    # every shard and the synthesis side by side, results in the benches' order
    with ThreadPoolExecutor(min(8, os.cpu_count() or 1)) as pool:
        runs = {name: [pool.submit(run_bench, name, run, extra) for run, extra in shards(name)]
                for name in BENCHES}
        synthesis = pool.submit(synth)
        for name, futures in runs.items():
            try:
                res = merge([future.result() for future in futures])
                if name in SHARDED and res["cases"] != TOTAL_CASES:
                    raise BenchError(f"its shards ran {res['cases']} cases of {TOTAL_CASES}")
            except BenchError as e:
                print(f"FAIL {name}: {e}")
                crashed = True
                continue
            for line in res["fail_lines"]:
                print(line)
            print(f"bench {name}: failures = {res['failures']}, cases = {res['cases']}"
                  + (f", unknown_outputs = {res['unknown_outputs']}" if "unknown_outputs" in res else "")
                  + (" PASS" if res["passed"] else " FAIL"))
            for k in total:
                total[k] += bench_failures(res) if k == "failures" else res.get(k, 0)
        try:
            s = synthesis.result()
            print(f"cells = {s['cells']}")
            print(f"area_um2 = {s['area_um2']:.0f}")
        except BenchError as e:
            print(f"FAIL synthesis: {e}")
            crashed = True
    if not crashed:
        for k, v in total.items():
            print(f"{k} = {v}")
    return 1 if crashed else 0


if __name__ == "__main__":
    sys.exit(main())

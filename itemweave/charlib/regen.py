"""Is the committed library what the characterization makes now?

A full re-characterization takes about an hour of CPU (3400 s), too much for every test
run.  `make test` instead checks the committed library in two ways, which together catch
a stale source and an edited file:

1. Provenance (exact).  `itemweave liberty` writes lib/sky130_iw_sc_hd.charkeys: per
   job (cell, corner, part) the hash of everything its numbers depend on (flow.job_key:
   the extraction's input - the GDS, Magic's version, tech file and scripts -, models,
   ngspice version, the characterization sources, table indices), and the sha256 of
   every Liberty file written.  The check rebuilds and re-extracts every cell,
   recomputes every key and hashes the committed files: a changed netlist, generator,
   extraction, model, simulator or characterization source, or any edit of a .lib, is
   a difference.
2. Sampled re-simulation.  Every job is run again on a subset of its table indices
   (sample_indices: the first 3 slews x 4 loads of every delay, transition and power
   table, 2 of 9 setup/hold points, the first pulse width, every leakage state) and the
   numbers are compared with the committed tables at the same index values, within the
   tolerance of check.compare_libraries: the committed numbers are what this code
   computes from those inputs on this machine.  About a third of the full run's CPU.

`make liberty-regen` runs the full re-characterization and the full comparison.
"""
from __future__ import annotations

import hashlib
import time
from pathlib import Path

from .check import compare_sampled
from .corners import Corner
from .flow import (LIBRARY, Job, assemble, header_comment, job_key, kit_indices, lib_path, parts_of,
                   prepare_all, run_jobs, say)
from .liberty import write_library

__all__ = ["keys_path", "write_keys", "check_provenance", "sample_indices", "sampled_check", "check",
           "extraction_id"]


def keys_path(out_dir: Path) -> Path:
    return Path(out_dir) / f"{LIBRARY}.charkeys"


def _jobs(setups, corners, idx_of) -> list[Job]:
    out = []
    for i, s in enumerate(setups, 1):
        for c in corners:
            for part in parts_of(s):
                out.append(Job(s, c, part, idx_of(s, part), i, len(setups)))
    return out


def extraction_id(setup) -> bytes:
    """The extracted netlist's identity for the provenance keys: its input, not its text.
    spice.prepare_cell keeps each extraction in a folder named by the cell, a hash of the
    GDS and of Magic's version, tech file and extraction scripts, and the R+C mode.  The
    text is not used because Magic's capacitances differ in the last digit from run to run
    (tdetff_1 in a fresh clone: one of 170 values 0.07957f instead of 0.07958f), which the
    sampled re-simulation's tolerance absorbs and a hash of the text would not."""
    return Path(setup.netlist).parent.name.encode()


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def key_lines(setups, corners: list[Corner], out_dir: Path, idxs: dict) -> list[str]:
    lines = [f"# {LIBRARY}: inputs of every characterization job and hashes of the libraries written",
             "# (itemweave liberty writes this file; itemweave liberty --check compares it).",
             "# job CELL CORNER PART KEY   /   lib FILE SHA256"]
    for j in _jobs(setups, corners, lambda s, part: idxs[s.name]):
        lines.append(f"job {j.setup.name} {j.corner.name} {j.part} {job_key(j, extraction_id(j.setup))}")
    for c in corners:
        p = lib_path(out_dir, c)
        lines.append(f"lib {p.name} {_sha(p)}")
    return lines


def write_keys(r: dict, corners: list[Corner], out_dir: Path) -> Path:
    """After a full characterization (flow.characterize's result r)."""
    path = keys_path(out_dir)
    path.write_text("\n".join(key_lines(r["setups"], corners, out_dir, r["indices"])) + "\n")
    return path


def check_provenance(setups, corners: list[Corner], lib_dir: Path, keys_file: Path | None = None,
                     limit: int = 10) -> list[str]:
    """Differences between the committed keys file and the keys / hashes of now."""
    keys_file = Path(keys_file or keys_path(lib_dir))
    if not keys_file.is_file():
        return [f"{keys_file}: missing (run make lib)"]
    idxs = {s.name: kit_indices(s.ref) for s in setups}
    want = [l for l in keys_file.read_text().splitlines() if l and not l.startswith("#")]
    have = [l for l in key_lines(setups, corners, lib_dir, idxs) if not l.startswith("#")]
    out = []
    wmap = {tuple(l.split()[:-1]): l.split()[-1] for l in want}
    hmap = {tuple(l.split()[:-1]): l.split()[-1] for l in have}
    for k in sorted(set(wmap) | set(hmap)):
        what = " ".join(k)
        if k not in hmap:
            out.append(f"{keys_file.name}: {what}: no such job / library now")
        elif k not in wmap:
            out.append(f"{keys_file.name}: {what}: not in the committed keys (run make lib)")
        elif wmap[k] != hmap[k]:
            why = ("edited or written by other inputs" if k[0] == "lib"
                   else "its inputs changed since the library was written (run make lib)")
            out.append(f"{keys_file.name}: {what}: {why}")
    return out[:limit]


# --------------------------------------------------------------------------
# sampled re-simulation

GROUP = 4   # loads per bench: the `group` default of measure.comb_arcs and measure.seq_delay


def sample_indices(idx: dict, part: str) -> dict:
    """The subset of a job's indices re-simulated: one that replays decks and searches of
    the full run exactly, so on the same machine the numbers are bit-identical.

    Delay tables are measured bench by bench (GROUP loads in one deck, one transient per
    slew, each window learned from the previous slew of the same bench): the first bench
    (loads 1-4) at the first three slews (the third is where pin capacitance is measured).
    Setup/hold and pulse width come from searches that start from a guess made of the
    entries found before (row by row): the first two entries of each setup/hold table
    (fastest clock; D slews 1 and 2) and the first pulse-width point.  Pin power (first
    three slews) and leakage (every state).  About a third of the full run's CPU (1100 of 3360 s)."""
    out = dict(idx, slews=idx["slews"][:3], cons_clk=idx["cons_clk"][:1], cons_d=idx["cons_d"][:2],
               mpw=idx["mpw"][:1])
    if part in ("comb", "delay"):
        out["loads"] = idx["loads"][:GROUP]
    return out


def sampled_check(setups, corners: list[Corner], lib_dir: Path, work: Path, jobs: int, notes: list[str] = (),
                  log=say) -> list[str]:
    """Run every job on its sampled indices and compare with the committed libraries."""
    t0 = time.monotonic()
    idxs = {s.name: kit_indices(s.ref) for s in setups}
    joblist = _jobs(setups, corners, lambda s, part: sample_indices(idxs[s.name], part))
    results = run_jobs(joblist, jobs, log=log)
    out = []
    work = Path(work)
    for c in corners:
        cells = []
        for s in setups:
            res = {part: results[(s.name, c.name, part)] for part in parts_of(s)}
            cells.append(assemble(s, c, sample_indices(idxs[s.name], "delay"), res))
        p = write_library(lib_path(work, c), f"{LIBRARY}__{c.name}", c, cells, header_comment(c, setups, list(notes)))
        out += compare_sampled(p, lib_path(lib_dir, c))
    log(f"sampled re-simulation of {len(joblist)} jobs: {time.monotonic() - t0:.0f} s, "
        f"{len(out)} difference(s)")
    return out


def check(paths, corners: list[Corner], lib_dir: Path, work: Path, jobs: int, notes: list[str] = (),
          log=say) -> list[str]:
    """Provenance and sampled re-simulation; the differences found (empty: the library is current)."""
    setups = prepare_all(paths, jobs, True, log)
    bad = check_provenance(setups, corners, lib_dir)
    log(f"provenance: {len(bad)} difference(s)")
    return bad + sampled_check(setups, corners, lib_dir, work, jobs, notes, log)

"""Is the committed library what the characterization makes now?

A full re-characterization takes about an hour of CPU (3400 s), too much for every test
run.  `make test` instead checks the committed library in two ways, which together catch
a stale source and an edited file:

1. Provenance (exact).  `itemweave liberty` writes lib/sky130_iw_sc_hd.charkeys: per
   job (cell, corner, part) the hash of everything its numbers depend on, and its named
   parts (flow.key_parts): the project's - the GDS, our extraction scripts, the
   characterization sources, the cell, corner and table indices - and the machine's -
   Magic with the kit's tech file, the models (by content), the ngspice version; and the
   sha256 of every Liberty file written.  The check rebuilds and re-extracts every cell,
   recomputes every key and hashes the committed files: a changed netlist, generator,
   extraction script or characterization source, or any edit of a .lib, is a difference
   (stale).  When only the machine's parts differ, the keys no longer vouch for the
   numbers the sample leaves out, so the check characterizes everything again and
   compares every number (what `make liberty-regen` does).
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

from .check import compare_libraries, compare_sampled
from .corners import Corner
from .flow import (LIBRARY, MACHINE_PARTS, assemble, characterize, combine_parts, header_comment,
                   key_parts, kit_indices, lib_path, make_jobs, parts_of, prepare_all, run_jobs, say, short_hash)
from .spice import magic_fingerprint, tool_version, xscripts_fingerprint
from .liberty import write_library

__all__ = ["keys_path", "write_keys", "check_provenance", "sample_indices", "sampled_check", "check",
           "netlist_parts"]


def keys_path(out_dir: Path) -> Path:
    return Path(out_dir) / f"{LIBRARY}.charkeys"


def netlist_parts(setup) -> dict[str, str]:
    """The extracted netlist's identity for the provenance keys: its inputs, not its text
    (Magic's capacitances differ in the last digit from run to run: tdetff_1 in a fresh clone
    had one of 170 values 0.07957f instead of 0.07958f, which the sampled re-simulation's
    tolerance absorbs and a hash of the text would not).  The GDS and our extraction scripts
    are the project's; Magic and its tech file the machine's."""
    return {"layout": short_hash(Path(setup.gds).read_bytes()), "xscripts": short_hash(xscripts_fingerprint()),
            "magic": short_hash(magic_fingerprint())}


def _sha(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def machine_lines() -> list[str]:
    """Readable comment lines: the machine the keys were made on."""
    from ..verify.tools import pdk_root
    return [f"# ngspice: {tool_version('ngspice')}", f"# magic: {tool_version('magic')}",
            f"# kit: {pdk_root() / 'sky130A'}"]


def key_lines(setups, corners: list[Corner], out_dir: Path, idxs: dict) -> list[str]:
    lines = [f"# {LIBRARY}: inputs of every characterization job and hashes of the libraries written",
             "# (itemweave liberty writes this file; itemweave liberty --check compares it).",
             "# job CELL CORNER PART KEY PART=HASH...   /   lib FILE SHA256",
             f"# the machine's parts ({', '.join(MACHINE_PARTS)}) were those of:"] + machine_lines()
    nets = {s.name: netlist_parts(s) for s in setups}      # once per cell, not per job
    for j in make_jobs(setups, corners, lambda s, part: idxs[s.name]):
        parts = key_parts(j, nets[j.setup.name])
        lines.append(f"job {j.setup.name} {j.corner.name} {j.part} {combine_parts(parts)} "
                     + " ".join(f"{k}={parts[k]}" for k in sorted(parts)))
    for c in corners:
        p = lib_path(out_dir, c)
        lines.append(f"lib {p.name} {_sha(p)}")
    return lines


def write_keys(r: dict, corners: list[Corner], out_dir: Path) -> Path:
    """After a full characterization (flow.characterize's result r)."""
    path = keys_path(out_dir)
    path.write_text("\n".join(key_lines(r["setups"], corners, out_dir, r["indices"])) + "\n")
    return path


def _parse(lines) -> dict:
    """{(kind, name...): (key, {part: hash})} of key lines."""
    out = {}
    for l in lines:
        f = l.split()
        if not f or f[0].startswith("#"):
            continue
        if f[0] == "lib":
            out[tuple(f[:2])] = (f[2], {})
        else:
            out[tuple(f[:4])] = (f[4], dict(x.split("=", 1) for x in f[5:]))
    return out


def check_provenance(setups, corners: list[Corner], lib_dir: Path, keys_file: Path | None = None,
                     limit: int | None = 10, have_lines: list[str] | None = None) -> tuple[list[str], list[str]]:
    """(stale, machine): differences between the committed keys file and the keys and hashes of
    now.  `stale` - a project input changed, a job is missing or new, a file was edited: the
    library is not what the sources make.  `machine` - only the machine's parts differ (another
    ngspice, models or Magic than the library was written with).  `have_lines`: key_lines of
    now, when the caller has them already."""
    keys_file = Path(keys_file or keys_path(lib_dir))
    if not keys_file.is_file():
        return [f"{keys_file}: missing (run make lib)"], []
    if have_lines is None:
        idxs = {s.name: kit_indices(s.ref) for s in setups}
        have_lines = key_lines(setups, corners, lib_dir, idxs)
    want = _parse(keys_file.read_text().splitlines())
    have = _parse(have_lines)
    stale, machine = [], []
    for k in sorted(set(want) | set(have)):
        what = " ".join(k)
        if k not in have:
            stale.append(f"{keys_file.name}: {what}: no such job / library now")
        elif k not in want:
            stale.append(f"{keys_file.name}: {what}: not in the committed keys (run make lib)")
        elif want[k][0] != have[k][0]:
            if k[0] == "lib":
                stale.append(f"{keys_file.name}: {what}: edited or written by other inputs")
                continue
            wp, hp = want[k][1], have[k][1]
            changed = sorted(p for p in set(wp) | set(hp) if wp.get(p) != hp.get(p))
            ours = [p for p in changed if p not in MACHINE_PARTS]
            if ours or not changed:
                stale.append(f"{keys_file.name}: {what}: its inputs changed since the library was written "
                             f"({', '.join(ours) or 'key'}; run make lib)")
            else:
                machine.append(f"{keys_file.name}: {what}: written with another {', '.join(changed)} "
                               "than this machine's")
    return _cut(stale, limit), _cut(machine, limit)


def _cut(xs: list[str], limit: int | None = 10) -> list[str]:
    if limit is None or len(xs) <= limit:
        return xs
    return xs[:limit] + [f"... and {len(xs) - limit} more"]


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
    joblist = make_jobs(setups, corners, lambda s, part: sample_indices(idxs[s.name], part))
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
    """The differences found (empty: the library is current).  Provenance first; when only the
    machine's parts differ the sample is not enough (the exact keys no longer vouch for the
    numbers outside it), so every job is characterized again and every number compared."""
    setups = prepare_all(paths, jobs, True, log)
    stale, machine = check_provenance(setups, corners, lib_dir, limit=None)
    log(f"provenance: {len(stale)} job(s)/file(s) stale, {len(machine)} job(s) written on another machine")
    if stale:
        return _cut(stale) + _cut(machine) + sampled_check(setups, corners, lib_dir, work, jobs, notes, log)
    if machine:
        for m in _cut(machine):
            log(m)
        log("this machine: " + "; ".join(l[2:] for l in machine_lines()))
        log("full re-characterization and comparison of every number")
        full = Path(work) / "full"
        full.mkdir(parents=True, exist_ok=True)
        characterize(paths, corners, full, jobs, notes=list(notes), log=log)
        return [d for c in corners for d in compare_libraries(lib_path(full, c), lib_path(lib_dir, c))]
    return sampled_check(setups, corners, lib_dir, work, jobs, notes, log)

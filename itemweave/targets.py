"""Targets and the one list of figures not yet met (reports/unmet.md).

    targets.toml                  every target an issue or a report has stated: what, limit, and the
                                  figure that measures it (one source; nothing else types a limit)
    reports/figures/SOURCE.json   the figures a measuring command wrote (make bench, make datasheet,
                                  make liberty-bench ...), by `record`; never typed by hand
    reports/unmet.md              one row per target not met, written by `itemweave unmet --write`

A target names a figure (`source`, `figure`); every measured item of that figure (a cell, a corner)
is compared with the limit (`max` and/or `min`).  An item is met only if its value is inside the
limit and the measurement reported no fault (e.g. "Q lost", "fails acceptance"); a target with no
measured item at all is unmet ("not measured").  A row leaves the list only by a measurement.

    itemweave unmet               print the list (UNMET: n, then the rows)
    itemweave unmet --write       write reports/unmet.md
    itemweave unmet --check       exit 1 if reports/unmet.md differs from the list computed now
    itemweave release [--dry-run] refuse (one line per unmet row) or bump the version and tag
"""
from __future__ import annotations

import argparse
import json
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TARGETS = ROOT / "targets.toml"
FIGURES = ROOT / "reports" / "figures"
UNMET = ROOT / "reports" / "unmet.md"


class TargetError(ValueError):
    """A targets file or a figures file that cannot be used; the message names the file."""


@dataclass(frozen=True)
class Target:
    id: str
    what: str
    source: str
    figure: str
    unit: str
    max: float | None
    min: float | None
    issue: str

    def limit_text(self) -> str:
        parts = []
        if self.min is not None:
            parts.append(f">= {self.min:g}")
        if self.max is not None:
            parts.append(f"<= {self.max:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def inside(self, value: float) -> bool:
        return (self.max is None or value <= self.max) and (self.min is None or value >= self.min)


@dataclass(frozen=True)
class Row:
    target: Target
    item: str
    value: float | None
    text: str
    fault: str
    command: str
    report: str

    @property
    def met(self) -> bool:
        return self.value is not None and not self.fault and self.target.inside(self.value)

    def measured(self) -> str:
        if self.value is None:
            return self.fault or "not measured"
        v = f"{self.value:.4g}" + (f" {self.target.unit}" if self.target.unit else "")
        extra = "; ".join(x for x in (self.text, self.fault) if x)
        return v + (f" ({extra})" if extra else "")


def load_targets(path: Path = TARGETS) -> tuple[list[Target], dict[str, dict]]:
    """(targets, sources) from the targets file; a bad entry raises TargetError naming file and id."""
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise TargetError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as exc:
        raise TargetError(f"{path}: {exc}") from None
    sources = data.get("source", {})
    for name, s in sources.items():
        for key in ("command", "report"):
            if not isinstance(s.get(key), str):
                raise TargetError(f"{path}: source '{name}': '{key}' missing")
    out, seen = [], set()
    for i, t in enumerate(data.get("target", []), 1):
        tid = t.get("id") or f"#{i}"
        for key in ("id", "what", "source", "figure"):
            if not isinstance(t.get(key), str) or not t[key]:
                raise TargetError(f"{path}: target {tid}: '{key}' missing")
        if tid in seen:
            raise TargetError(f"{path}: target {tid}: id given twice")
        seen.add(tid)
        if t["source"] not in sources:
            raise TargetError(f"{path}: target {tid}: source '{t['source']}' is not a [source.*] table")
        lo, hi = t.get("min"), t.get("max")
        if lo is None and hi is None:
            raise TargetError(f"{path}: target {tid}: neither 'max' nor 'min'")
        for k, v in (("min", lo), ("max", hi)):
            if v is not None and not isinstance(v, (int, float)):
                raise TargetError(f"{path}: target {tid}: '{k}' is not a number")
        out.append(Target(tid, t["what"], t["source"], t["figure"], t.get("unit", ""),
                          None if hi is None else float(hi), None if lo is None else float(lo),
                          str(t.get("issue", ""))))
    return out, sources


def limit(target_id: str, path: Path = TARGETS) -> Target:
    """The target with this id (measuring scripts take their limits from here)."""
    for t in load_targets(path)[0]:
        if t.id == target_id:
            return t
    raise TargetError(f"{path}: no target '{target_id}'")


def record(source: str, figures: list[dict], note: str = "", folder: Path = FIGURES) -> Path:
    """Write the figures a measuring command produced: reports/figures/SOURCE.json.

    Each figure: {'figure': name, 'item': what was measured (a cell, 'library'), 'value': number or
    None (not measured), 'text': the measured quantities in words, 'fault': why it fails whatever
    the value, or ''}.  Written atomically."""
    rows = []
    for f in figures:
        v = f.get("value")
        if v is not None and (not isinstance(v, (int, float)) or math.isnan(v)):
            raise TargetError(f"{source}: figure {f.get('figure')} {f.get('item')}: value {v!r} is not a number")
        rows.append({"figure": str(f["figure"]), "item": str(f["item"]), "value": v,
                     "text": str(f.get("text", "")), "fault": str(f.get("fault", ""))})
    rows.sort(key=lambda r: (r["figure"], r["item"]))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    p = folder / f"{source}.json"
    tmp = p.with_suffix(f".tmp{os.getpid()}")
    tmp.write_text(json.dumps({"source": source, "note": note, "figures": rows}, indent=1) + "\n")
    tmp.replace(p)
    return p


def _figures(folder: Path, source: str) -> list[dict]:
    p = Path(folder) / f"{source}.json"
    if not p.is_file():
        return []
    try:
        data = json.loads(p.read_text())
        figs = data["figures"]
    except (json.JSONDecodeError, KeyError, TypeError) as exc:
        raise TargetError(f"{p}: not a figures file ({exc})") from None
    return figs


def evaluate(targets_file: Path = TARGETS, folder: Path = FIGURES) -> list[Row]:
    """Every target's items as rows, met or not, in the order of the targets file."""
    targets, sources = load_targets(targets_file)
    rows = []
    for t in targets:
        src = sources[t.source]
        figs = [f for f in _figures(folder, t.source) if f.get("figure") == t.figure]
        if not figs:
            rows.append(Row(t, "-", None, "", "not measured", src["command"], src["report"]))
        for f in figs:
            rows.append(Row(t, f["item"], f.get("value"), f.get("text", ""), f.get("fault", ""),
                            src["command"], src["report"]))
    return rows


def unmet(targets_file: Path = TARGETS, folder: Path = FIGURES) -> list[Row]:
    return [r for r in evaluate(targets_file, folder) if not r.met]


def row_line(r: Row) -> str:
    return (f"UNMET {r.target.id} {r.item}: {r.measured()}, limit {r.target.limit_text()} "
            f"({r.target.what}; `{r.command}`)")


def render(rows: list[Row], total: int) -> str:
    """reports/unmet.md."""
    L = ["# Figures not yet met", "",
         "Written by `itemweave unmet --write` (`make unmet`) from `targets.toml` (the targets) and "
         "`reports/figures/*.json` (what the measuring commands measured). Do not edit by hand: a row "
         "leaves this list only when its command measures the figure inside its limit. `make test` "
         "prints this list at its end; `make release` refuses while it holds a row.", "",
         f"UNMET: {len(rows)} of {total} measured items", ""]
    if rows:
        L += ["| target | item | measured | limit | what | issue | command | report |",
              "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            L.append(f"| {r.target.id} | {r.item} | {r.measured()} | {r.target.limit_text()} | "
                     f"{r.target.what} | {r.target.issue or '-'} | `{r.command}` | {r.report} |")
    return "\n".join(L) + "\n"


def _version_bump(text: str, pattern: str) -> tuple[str, str]:
    m = re.search(pattern, text, re.M)
    if not m:
        raise TargetError(f"no version found by {pattern!r}")
    major, minor, patch = (int(x) for x in m.group(2).split("."))
    new = f"{major}.{minor + 1}.0"
    return text[:m.start(2)] + new + text[m.end(2):], new


def release(root: Path = ROOT, dry_run: bool = False, targets_file: Path | None = None,
            folder: Path | None = None) -> int:
    """Refuse with one line per unmet row; else bump the minor version, commit and tag."""
    root = Path(root)
    rows = evaluate(targets_file or root / "targets.toml", folder or root / "reports" / "figures")
    bad = [r for r in rows if not r.met]
    if bad:
        for r in bad:
            print(f"release refused: {row_line(r)}", file=sys.stderr)
        print(f"release refused: {len(bad)} unmet row(s) in reports/unmet.md", file=sys.stderr)
        return 1
    py, init = root / "pyproject.toml", root / "itemweave" / "__init__.py"
    ptext, new = _version_bump(py.read_text(), r'^(version\s*=\s*")([0-9]+\.[0-9]+\.[0-9]+)"')
    itext, new2 = _version_bump(init.read_text(), r'^(__version__\s*=\s*")([0-9]+\.[0-9]+\.[0-9]+)"')
    if new != new2:
        raise TargetError(f"{py} and {init} disagree on the version")
    if dry_run:
        print(f"release: all {len(rows)} measured items met; would tag v{new}")
        return 0
    py.write_text(ptext)
    init.write_text(itext)
    git = ["git", "-C", str(root)]
    subprocess.run(git + ["commit", "-q", "-m", f"Release v{new}", str(py), str(init)], check=True)
    subprocess.run(git + ["tag", "-a", f"v{new}", "-m", f"v{new}: every target met"], check=True)
    print(f"release: tagged v{new}")
    return 0


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="itemweave unmet", description="the list of figures not yet met")
    ap.add_argument("--targets", default=str(TARGETS))
    ap.add_argument("--figures", default=str(FIGURES))
    ap.add_argument("--out", default=str(UNMET))
    g = ap.add_mutually_exclusive_group()
    g.add_argument("--write", action="store_true", help="write the list to --out")
    g.add_argument("--check", action="store_true", help="exit 1 if --out differs from the list computed now")
    a = ap.parse_args(argv)
    try:
        rows = evaluate(Path(a.targets), Path(a.figures))
    except TargetError as exc:
        print(f"itemweave unmet: {exc}", file=sys.stderr)
        return 2
    bad = [r for r in rows if not r.met]
    text = render(bad, len(rows))
    out = Path(a.out)
    if a.write:
        tmp = out.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(text)
        tmp.replace(out)
    stale = a.check and (not out.is_file() or out.read_text() != text)
    print(f"UNMET: {len(bad)}")
    for r in bad:
        print(row_line(r))
    if a.write:
        print(f"wrote {out}")
    if stale:
        print(f"itemweave unmet: {out} is not the list computed now from {a.targets} and {a.figures}: "
              "run `make unmet` and commit it", file=sys.stderr)
        return 1
    return 0


def release_main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="itemweave release", description=release.__doc__)
    ap.add_argument("--dry-run", action="store_true")
    a = ap.parse_args(argv)
    try:
        return release(ROOT, a.dry_run)
    except TargetError as exc:
        print(f"itemweave release: {exc}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

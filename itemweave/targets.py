"""Targets and the one list of items not yet built or met (reports/unmet.md).

    docs/references/SPECIFICATION.md  the library's specification (a copy of ../shared's, `make references`):
                                  one requirement per ID row (S1.1 ... S12.5)
    targets.toml                  every target, each naming the specification item(s) it decides (`spec`)
                                  and how: a measured figure and its limit, or a presence-and-pass check
                                  (one source; nothing else types a limit); every ID is named by a target
    reports/figures/SOURCE.json   the figures a measuring command wrote (make bench, make signoff,
                                  make datasheet ...), by `record`; never typed by hand
    reports/unmet.md              one row per item not built or not met, written by `itemweave unmet --write`

A target is decided one of two ways:
- by a figure (`source`, `figure`): every measured item of that figure (a cell, a cell at a corner) is
  compared with the limit (`max` and/or `min`; `stated = true`: any measured value).  An item is met
  only if its value is inside the limit and the measurement reported no fault (e.g. "Q lost").
  `cells` (and `every_cell = true`: every cells/*.sp) names the items that must be there: a cell whose
  netlist is not in cells/ is "not built", one that is but has no figure "not measured"; `views = true`
  also asks for the cell in every view of lib/ (LEF, Verilog, each Liberty corner).  A figure whose
  command does not exist yet (no such make target) is "not built".
- by presence (`tests`, `files`): each named test (tests/FILE.py::FUNCTION, run by make test, where a
  failure fails CI) must be defined and each named file must exist; each is one item.
A row leaves the list only by a measurement or by the check being built.

    itemweave unmet               print the list (UNMET: n of m items, then the rows)
    itemweave unmet --write       write reports/unmet.md
    itemweave unmet --check       exit 1 if reports/unmet.md differs from the list computed now
    itemweave release [--dry-run] refuse (one line per unmet row) or bump the version and tag
"""
from __future__ import annotations

import argparse
import ast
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
SPEC = ROOT / "docs" / "references" / "SPECIFICATION.md"
LIBRARY = "sky130_iw_sc_hd"
SPEC_ID = re.compile(r"S\d+\.\d+")
SPEC_ROW = re.compile(r"^\|\s*(S\d+\.\d+)\s*\|", re.M)
TEST_NAME = re.compile(r"(tests/[\w/]+\.py)::(\w+)")


class TargetError(ValueError):
    """A targets file or a figures file that cannot be used; the message names the file."""


@dataclass(frozen=True)
class Target:
    id: str
    what: str
    spec: tuple[str, ...]
    source: str
    figure: str | None = None
    unit: str = ""
    max: float | None = None
    min: float | None = None
    stated: bool = False
    cells: tuple[str, ...] = ()
    every_cell: bool = False
    views: bool = False
    tests: tuple[str, ...] = ()
    files: tuple[str, ...] = ()

    def limit_text(self) -> str:
        if self.figure is None:
            return "present, passing in make test"
        if self.stated and self.min is None and self.max is None:
            return "stated"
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
        if self.target.figure is None:          # a presence check: built, and make test runs it
            return not self.fault
        return self.value is not None and not self.fault and self.target.inside(self.value)

    def measured(self) -> str:
        if self.target.figure is None:
            return self.fault or "present"
        if self.value is None:
            return self.fault or "not measured"
        v = f"{self.value:.4g}" + (f" {self.target.unit}" if self.target.unit else "")
        extra = "; ".join(x for x in (self.text, self.fault) if x)
        return v + (f" ({extra})" if extra else "")


def _strings(path: Path, tid: str, t: dict, key: str) -> tuple[str, ...]:
    v = t.get(key, [])
    if isinstance(v, str):
        v = [v]
    if not isinstance(v, list) or not all(isinstance(x, str) and x for x in v):
        raise TargetError(f"{path}: target {tid}: '{key}' is not a list of names")
    return tuple(v)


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
        for key in ("id", "what", "source"):
            if not isinstance(t.get(key), str) or not t[key]:
                raise TargetError(f"{path}: target {tid}: '{key}' missing")
        if tid in seen:
            raise TargetError(f"{path}: target {tid}: id given twice")
        seen.add(tid)
        spec = _strings(path, tid, t, "spec")
        if not spec:
            raise TargetError(f"{path}: target {tid}: 'spec' missing (the specification item it decides)")
        for s in spec:
            if not SPEC_ID.fullmatch(s):
                raise TargetError(f"{path}: target {tid}: '{s}' is not a specification ID (S<n>.<m>)")
        if t["source"] not in sources:
            raise TargetError(f"{path}: target {tid}: source '{t['source']}' is not a [source.*] table")
        tests, files = _strings(path, tid, t, "tests"), _strings(path, tid, t, "files")
        for name in tests:
            if not TEST_NAME.fullmatch(name):
                raise TargetError(f"{path}: target {tid}: test '{name}' is not tests/FILE.py::FUNCTION")
        figure = t.get("figure")
        if figure is not None and (not isinstance(figure, str) or not figure):
            raise TargetError(f"{path}: target {tid}: 'figure' is not a name")
        if figure is None and not (tests or files):
            raise TargetError(f"{path}: target {tid}: neither 'figure' nor 'tests' / 'files'")
        if figure is not None and (tests or files):
            raise TargetError(f"{path}: target {tid}: 'figure' and 'tests' / 'files' together")
        lo, hi = t.get("min"), t.get("max")
        stated = t.get("stated", False) is True
        if figure is not None and lo is None and hi is None and not stated:
            raise TargetError(f"{path}: target {tid}: neither 'max' nor 'min'")
        for k, v in (("min", lo), ("max", hi)):
            if v is not None and not isinstance(v, (int, float)):
                raise TargetError(f"{path}: target {tid}: '{k}' is not a number")
        out.append(Target(tid, t["what"], spec, t["source"], figure, t.get("unit", ""),
                          None if hi is None else float(hi), None if lo is None else float(lo), stated,
                          _strings(path, tid, t, "cells"), t.get("every_cell", False) is True,
                          t.get("views", False) is True, tests, files))
    return out, sources


def spec_ids(path: Path = SPEC) -> list[str]:
    """The IDs of the specification's requirement rows, in order."""
    path = Path(path)
    if not path.is_file():
        raise TargetError(f"{path}: no such file (make references copies it from ../shared)")
    return SPEC_ROW.findall(path.read_text())


def spec_mapping(spec: Path = SPEC, targets_file: Path = TARGETS) -> list[str]:
    """One line per fault of the mapping: an ID of the specification that no target names, and an ID
    that a target names but the specification does not have."""
    ids = spec_ids(spec)
    targets, _ = load_targets(targets_file)
    named = {s for t in targets for s in t.spec}
    out = [f"{spec}: {i} is named by no target of {targets_file}" for i in ids if i not in named]
    out += [f"{targets_file}: target {t.id}: {s} is not an item of {spec}"
            for t in targets for s in t.spec if s not in ids]
    return out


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


class _Tree:
    """What the presence checks look at, under the folder of the targets file (the project's root):
    cells/, lib/, tests/, the Makefile and mk/*.mk; files read once."""

    def __init__(self, root: Path):
        self.root = Path(root)
        self._text: dict[Path, str] = {}
        self._rules: set[str] | None = None
        self._views: dict[str, set[str]] | None = None
        self._tests: dict[str, set[str]] = {}

    def text(self, rel: str | Path) -> str:
        p = self.root / rel
        if p not in self._text:
            self._text[p] = p.read_text() if p.is_file() else ""
        return self._text[p]

    def cells(self) -> list[str]:
        return sorted(p.stem.split("__", 1)[1] for p in (self.root / "cells").glob(f"{LIBRARY}__*.sp"))

    def netlist(self, cell: str) -> str:
        return f"cells/{LIBRARY}__{cell}.sp"

    def views(self) -> dict[str, set[str]]:
        """The cells each view of lib/ holds, read once with the project's own readers: 'LEF' (its
        macros), 'Verilog' (its modules), 'Liberty CORNER' per Liberty file ('Liberty' with none)."""
        if self._views is None:
            from .charlib.liberty import cell_names
            from .views.lef import parse_lef
            lib = self.root / "lib"
            self._views = {"LEF": set(parse_lef(self.text(f"lib/{LIBRARY}.lef"))),
                           "Verilog": set(re.findall(r"^\s*module\s+(\w+)", self.text(f"lib/{LIBRARY}.v"), re.M))}
            libs = sorted(lib.glob(f"{LIBRARY}__*.lib"))
            self._views.update({f"Liberty {p.stem.split('__', 1)[1]}": set(cell_names(p)) for p in libs}
                               or {"Liberty": set()})
        return self._views

    def missing_views(self, cell: str) -> list[str]:
        """The views of lib/ that lack the cell (LEF macro, Verilog module, each Liberty corner's cell)."""
        return [v for v, names in self.views().items() if f"{LIBRARY}__{cell}" not in names]

    def make_rules(self) -> set[str]:
        if self._rules is None:
            texts = [self.text("Makefile")] + [p.read_text() for p in sorted((self.root / "mk").glob("*.mk"))]
            self._rules = {n for x in texts for m in re.finditer(r"^([\w.-]+(?:[ \t]+[\w.-]+)*)[ \t]*:(?!=)", x, re.M)
                           for n in m.group(1).split()}
        return self._rules

    def command_missing(self, command: str) -> bool:
        """A `make TARGET` command whose target no Makefile of the project defines (not built yet)."""
        m = re.fullmatch(r"make ([\w.-]+)", command.strip())
        return bool(m) and m.group(1) not in self.make_rules()

    def test_defined(self, name: str) -> bool:
        """tests/FILE.py::FUNCTION names a function at the top of that file (each file parsed once)."""
        m = TEST_NAME.fullmatch(name)
        if m.group(1) not in self._tests:
            try:
                tree = ast.parse(self.text(m.group(1)))
            except SyntaxError:
                tree = ast.Module(body=[], type_ignores=[])
            self._tests[m.group(1)] = {n.name for n in tree.body
                                       if isinstance(n, (ast.FunctionDef, ast.AsyncFunctionDef))}
        return m.group(2) in self._tests[m.group(1)]


def _item_of(item: str, cell: str) -> bool:
    return item == cell or item.startswith(cell + " ")


def _figure_rows(t: Target, src: dict, figs: list[dict], tree: _Tree) -> list[Row]:
    def row(item, value=None, text="", fault=""):
        return Row(t, item, value, text, fault, src["command"], src["report"])

    def measured(f):
        return row(f["item"], f.get("value"), f.get("text", ""), f.get("fault", ""))

    absent = f"not built: no `{src['command']}` yet" if tree.command_missing(src["command"]) else "not measured"
    expected = list(t.cells) + [c for c in (tree.cells() if t.every_cell else []) if c not in t.cells]
    rows, used = [], set()
    for c in expected:
        mine = [i for i, f in enumerate(figs) if _item_of(f["item"], c)]
        used.update(mine)
        if not (tree.root / tree.netlist(c)).is_file():
            rows.append(row(c, fault=f"not built: no {tree.netlist(c)}"))
            continue
        views = tree.missing_views(c) if t.views else []
        if views:
            rows.append(row(c, fault=f"not in lib/: no {', '.join(views)} view"))
        elif not mine:
            rows.append(row(c, fault=absent))
        else:
            rows += [measured(figs[i]) for i in mine]
    # a target that names its cells leaves a figure of another cell of the library to another target (the same
    # figure, another limit, as the papers' and the static flops' energy); a figure of no cell counts here
    others = [c for c in tree.cells() if c not in expected] if expected else []
    rows += [measured(f) for i, f in enumerate(figs)
             if i not in used and not any(_item_of(f["item"], c) for c in others)]
    if not rows:
        rows.append(row("-", fault=absent))
    return rows


def _presence_rows(t: Target, src: dict, tree: _Tree) -> list[Row]:
    def row(item, fault=""):
        return Row(t, item, None, "", fault, src["command"], src["report"])

    rows = [row(f, "" if (tree.root / f).exists() else f"not built: {f} missing") for f in t.files]
    rows += [row(n, "" if tree.test_defined(n) else f"not built: no test {n}") for n in t.tests]
    return rows


def evaluate(targets_file: Path = TARGETS, folder: Path = FIGURES) -> list[Row]:
    """Every target's items as rows, met or not, in the order of the targets file.  Cells, views,
    tests and make targets are looked up beside the targets file."""
    targets, sources = load_targets(targets_file)
    tree = _Tree(Path(targets_file).resolve().parent)
    rows = []
    for t in targets:
        src = sources[t.source]
        if t.figure is None:
            rows += _presence_rows(t, src, tree)
        else:
            figs = [f for f in _figures(folder, t.source) if f.get("figure") == t.figure]
            rows += _figure_rows(t, src, figs, tree)
    return rows


def unmet(targets_file: Path = TARGETS, folder: Path = FIGURES) -> list[Row]:
    return [r for r in evaluate(targets_file, folder) if not r.met]


def row_line(r: Row) -> str:
    return (f"UNMET {','.join(r.target.spec)} {r.target.id} {r.item}: {r.measured()}, limit {r.target.limit_text()} "
            f"({r.target.what}; `{r.command}`)")


def render(rows: list[Row], total: int) -> str:
    """reports/unmet.md."""
    L = ["# Items not yet built or met", "",
         "Written by `itemweave unmet --write` (`make unmet`) from `targets.toml` (every item of the "
         "specification, docs/references/SPECIFICATION.md, named by a target) and `reports/figures/*.json` (what the "
         "measuring commands measured). Do not edit by hand: a row leaves this list only when its item is "
         "built and its command measures it inside its limit. `make test` prints this list at its end; "
         "`make release` refuses while it holds a row.", "",
         f"UNMET: {len(rows)} of {total} items", ""]
    if rows:
        L += ["| target | item | measured | limit | what | spec | command | report |",
              "|---|---|---|---|---|---|---|---|"]
        for r in rows:
            L.append(f"| {r.target.id} | {r.item} | {r.measured()} | {r.target.limit_text()} | "
                     f"{r.target.what} | {', '.join(r.target.spec)} | `{r.command}` | {r.report} |")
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
        print(f"release: all {len(rows)} items met; would tag v{new}")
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
    # --check also holds the mapping: the specification beside the targets file (docs/references/)
    spec = Path(a.targets).resolve().parent / SPEC.relative_to(ROOT)
    try:
        mapping = spec_mapping(spec, Path(a.targets)) if a.check and spec.is_file() else []
    except TargetError as exc:
        mapping = [str(exc)]
    out = Path(a.out)
    if a.write:
        tmp = out.with_suffix(f".tmp{os.getpid()}")
        tmp.write_text(text)
        tmp.replace(out)
    stale = a.check and (not out.is_file() or out.read_text() != text)
    print(f"UNMET: {len(bad)} of {len(rows)} items")
    for r in bad:
        print(row_line(r))
    if a.write:
        print(f"wrote {out}")
    for m in mapping:
        print(f"itemweave unmet: {m}", file=sys.stderr)
    if stale:
        print(f"itemweave unmet: {out} is not the list computed now from {a.targets} and {a.figures}: "
              "run `make unmet` and commit it", file=sys.stderr)
    return 1 if stale or mapping else 0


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

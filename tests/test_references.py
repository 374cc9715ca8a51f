"""The reference documents: copied unchanged, cited by title and section (Specification S12.2).

- No tracked file outside docs/references names a document by its file name. The names are read
  from docs/references (its *.txt and the "- file:" lines of its INDEX.md), never typed here; the
  hash-style names the documents once had (three digits, "_", 16 hex digits, ".txt") are caught by
  a pattern. A hit fails naming FILE:LINE. Not searched: docs/references/ (the documents, their
  index and the specification's own text, copied unchanged by `make references`; the
  specification names the seed files where it says which documents these are).
- docs/references equals what `make references` copies: every file of $SHARED/seeds and
  $SHARED/SPECIFICATION.md (SHARED as in the Makefile: the variable, or ../shared beside the
  repository) is there byte for byte, and nothing else is. A missing seeds folder or specification
  fails naming it.
- INDEX.md gives every document a title, the name it is cited as and its file.
"""
import os
import re
from pathlib import Path

import pytest

from conftest import ROOT, line_hits, shared_dir, tracked_files
from itemweave import references

REFS = ROOT / "docs" / "references"
# the documents' old names: 000_<16 hex digits>.txt
HASH_NAME = re.compile(r"(?<![0-9A-Za-z])\d{3}_[0-9a-f]{16}\.txt")


def document_names() -> list[str]:
    """The documents' file names, from docs/references itself: its *.txt and INDEX.md's "- file:"."""
    names = {p.name for p in REFS.glob("*.txt")} | {d.file for d in references.documents(REFS)}
    assert names, f"{REFS}: no document found; run `make references`"
    return sorted(names)


def name_pattern(names: list[str]) -> re.Pattern:
    """A document's file name, with or without ".txt" (the stem alone names it too), or a hash-style name."""
    stems = sorted({n[:-4] if n.endswith(".txt") else n for n in names}, key=len, reverse=True)
    return re.compile("|".join([re.escape(s) + r"(?:\.txt)?" for s in stems] + [HASH_NAME.pattern]), re.I)


def test_no_document_named_by_its_file_name():
    pattern = name_pattern(document_names())
    files = tracked_files()
    assert len(files) > 50, files
    bad = [h for f in files for h in line_hits(ROOT / f, f, pattern)]
    assert not bad, "a reference document named by its file name (cite it by title and section, table or " \
                    "figure, e.g. \"the DETSFF paper, Table 2\"; docs/references/INDEX.md):\n" + "\n".join(bad)


def test_scanner_finds_a_planted_file_name(tmp_path):
    """A tracked file with a document's file name (and with an old hash-style name) planted is caught,
    and the hit names the file and the line; the same file as tracked is clean."""
    names = document_names()
    pattern = name_pattern(names)
    rel = "cells/sky130_iw_sc_hd__detsff_1.sp"
    lines = (ROOT / rel).read_text().splitlines()
    assert not line_hits(ROOT / rel, rel, pattern)
    old_style = "007_" + "0123456789abcdef" + ".txt"
    for k, planted in ((8, f"* Source: docs/references/{names[0]}"), (3, f"* see {names[-1][:-4]}"),
                       (len(lines), f"* Source: docs/references/{old_style}, line 3")):
        copy = tmp_path / Path(rel).name
        copy.write_text("\n".join(lines[:k - 1] + [planted] + lines[k - 1:]) + "\n")
        found = line_hits(copy, rel, pattern)
        assert [h.split(": ")[0] for h in found] == [f"{rel}:{k}"], found


def test_references_equal_the_seeds():
    seeds = shared_dir() / "seeds"
    if not seeds.is_dir():
        pytest.fail(f"missing the seeds folder {seeds} (SHARED={os.environ.get('SHARED', '../shared')}): "
                    f"docs/references cannot be checked against it", pytrace=False)
    spec = shared_dir() / "SPECIFICATION.md"
    if not spec.is_file():
        pytest.fail(f"missing {spec} (SHARED={os.environ.get('SHARED', '../shared')}): "
                    f"docs/references cannot be checked against it", pytrace=False)
    want = {p.name: p.read_bytes() for p in seeds.iterdir() if p.is_file()}
    want[spec.name] = spec.read_bytes()
    have = {p.name: p.read_bytes() for p in REFS.iterdir() if p.is_file()} if REFS.is_dir() else {}
    assert want, f"{seeds} holds no file"
    source = {n: spec if n == spec.name else seeds / n for n in want}
    problems = [f"docs/references/{n}: missing (in {source[n].parent})" for n in sorted(set(want) - set(have))]
    problems += [f"docs/references/{n}: differs from {source[n]}" for n in sorted(set(want) & set(have))
                 if want[n] != have[n]]
    problems += [f"docs/references/{n}: not in {seeds} nor the specification" for n in sorted(set(have) - set(want))]
    assert not problems, "docs/references is not the copy make references makes:\n" + \
        "\n".join(problems)


def test_index_names_every_document_by_title_and_file():
    docs = references.documents(REFS)
    assert sorted(d.file for d in docs) == sorted(p.name for p in REFS.glob("*.txt"))
    assert len({d.cite for d in docs}) == len(docs)
    for d in docs:
        assert d.title and d.cite.startswith("the ") and d.path.is_file(), d
        assert references.document(d.cite, REFS) == d


def test_index_faults_are_one_line(tmp_path):
    """A missing index, a heading without its cite-as name, a document without its file line, an
    unknown name and a missing text each stop with one line naming what is wrong."""
    with pytest.raises(references.ReferenceError, match=r"INDEX\.md: .*make references"):
        references.documents(tmp_path)
    index = (REFS / "INDEX.md").read_text()
    cases = [
        (index.replace(" — cite as ", " cited as ", 1), r"INDEX\.md:\d+: a document heading without"),
        (re.sub(r"^- file: .*\n", "", index, count=1, flags=re.M), r'INDEX\.md:\d+: "the .*" has no "- file:" line'),
        ("# Reference documents\n", r"INDEX\.md: names no document"),
    ]
    for text, message in cases:
        (tmp_path / "INDEX.md").write_text(text)
        with pytest.raises(references.ReferenceError, match=message) as exc:
            references.documents(tmp_path)
        assert "\n" not in str(exc.value)
    (tmp_path / "INDEX.md").write_text(index)
    with pytest.raises(references.ReferenceError, match=r'no document cited as "the XYZ paper" \(it has: the '):
        references.document("the XYZ paper", tmp_path)
    d = references.documents(tmp_path)[0]
    with pytest.raises(references.ReferenceError, match=rf'^{d.cite} \(".*"\): its text is missing'):
        references.quote(d.cite, "anything", tmp_path)


def test_where_a_line_lies():
    """Rows of a table (caption before them) are cited by the table, text by its section, the opening
    lines as the abstract (or title lines before an ABSTRACT line); a sentence beginning "Table N
    shows ..." or a figure caption ends a table and is no caption."""
    text = ["  Some title", "ABSTRACT", "We propose.", "1. INTRODUCTION", "", "Text.", "",
            "Table 1. Simulation Parameters", "Supply 1.8V", "", "Clock 800MHz", "", "", "After.",
            "2.1. Results", "Table 2 Power of Various Designs", "a 1 2", "b 3 4",
            "Table 2 shows the power of each", "design.", "Table 3. Delay Figures", "x 5",
            " Figure 1. Waveforms", "y 6", "Figure 2. The area of the layout is 3 um2 (a sentence)"]
    want = ["title lines", "abstract", "abstract", "section 1. INTRODUCTION", None, "section 1. INTRODUCTION",
            None, "Table 1", "Table 1", None, "Table 1", None, None, "section 1. INTRODUCTION",
            "section 2.1. Results", "Table 2", "Table 2", "Table 2", "section 2.1. Results",
            "section 2.1. Results", "Table 3", "Table 3", "section 2.1. Results", "section 2.1. Results",
            "section 2.1. Results"]
    got = [references.where(text, n) if w else None for n, w in enumerate(want, 1)]
    assert got == want

"""The reference documents in docs/references, found and cited by title (Specification S12.2).

A document is found by the name it is cited as ("the DETSFF paper"), never by its file name:
docs/references/INDEX.md (written by its make_index.sh) gives each document a heading
`## TITLE — cite as "NAME"` followed by a line `- file: FILE`.

A line of a document is cited by the part of the text it lies in (`where`):

- **a table**, when the line is one of its rows: a table starts at its caption, a line beginning
  "Table N" whose words are in title case ("Table 2. Average Power Dissipation at Different Input
  Data Sets"; a sentence that speaks of a table, "Table 3 shows the parameters ...", is not a
  caption). In both papers' text a table's caption comes before its rows. The rows run until the
  next section heading, the next line beginning with "Table" or "Fig" (another caption, or the
  sentence that discusses the table) or two blank lines in a row.
- otherwise **the section**: the nearest numbered heading before the line ("3.1. Simulation
  Results", "III. RESULTS AND DISCUSSIONS"), written "section 3.1. Simulation Results".
- before the first heading: **the abstract** (a paper opens with it; where the text has a line
  ABSTRACT, what comes before that line is the title and the authors: "title lines").

Figures are images that the text files do not hold, so no line lies in a figure; a sentence
next to a figure's caption is cited by its section.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
REFS = ROOT / "docs" / "references"

# `## TITLE — cite as "NAME"` and `- file: FILE` of INDEX.md
_DOC = re.compile(r'^## (?P<title>.+?) — cite as "(?P<cite>[^"]+)"\s*$')
_FILE = re.compile(r"^- file: (?P<file>\S+)\s*$")
# a numbered section heading: "1. INTRODUCTION", "3.2.  Results ...", "II. EXISTING DESIGN ..."
_HEADING = re.compile(r"^\s*(?:\d(?:\.\d+)*\.?|[IVX]+\.)\s+[A-Z]")
_ABSTRACT = re.compile(r"^\s*abstract\s*$", re.I)
# any line that begins with a table or figure label (a caption, or a sentence about one)
_LABEL = re.compile(r"^\s*(?:Table|Fig(?:ure)?\.?)[\s-]*\d", re.I)
_TABLE = re.compile(r"^\s*Table\s+(?P<n>\d+)\.?\s+(?P<title>\S.*)$")


class ReferenceError(Exception):
    """A document, its index or a quoted phrase is not where it should be (one line)."""


@dataclass(frozen=True)
class Document:
    title: str
    cite: str          # "the DETSFF paper"
    file: str          # its file in docs/references, as INDEX.md names it
    folder: Path = REFS

    @property
    def path(self) -> Path:
        return self.folder / self.file

    def lines(self) -> list[str]:
        try:
            return self.path.read_text(encoding="utf-8").splitlines()
        except OSError as exc:
            raise ReferenceError(f'{self.cite} ("{self.title}"): its text is missing ({exc.strerror}); '
                                 f"run `make references`") from None


def documents(folder: Path = REFS) -> list[Document]:
    """Every document of folder/INDEX.md, in its order."""
    index = Path(folder) / "INDEX.md"
    try:
        text = index.read_text(encoding="utf-8")
    except OSError as exc:
        raise ReferenceError(f"{index}: {exc.strerror}; run `make references`") from None
    docs, head = [], None
    for n, ln in enumerate(text.splitlines(), 1):
        if m := _DOC.match(ln):
            if head:
                raise ReferenceError(f'{index}:{head[2]}: "{head[1]}" has no "- file:" line')
            head = (m["title"], m["cite"], n)
        elif ln.startswith("## "):
            raise ReferenceError(f'{index}:{n}: a document heading without `— cite as "..."`: {ln}')
        elif (m := _FILE.match(ln)) and head:
            docs.append(Document(head[0], head[1], m["file"], Path(folder)))
            head = None
    if head:
        raise ReferenceError(f'{index}:{head[2]}: "{head[1]}" has no "- file:" line')
    if not docs:
        raise ReferenceError(f"{index}: names no document")
    return docs


def document(cite: str, folder: Path = REFS) -> Document:
    """The document cited as `cite` ("the DETSFF paper")."""
    docs = documents(folder)
    for d in docs:
        if d.cite == cite:
            return d
    raise ReferenceError(f'{Path(folder) / "INDEX.md"}: no document cited as "{cite}" '
                         f"(it has: {', '.join(d.cite for d in docs)})")


def _title_case(text: str) -> bool:
    """Every word of four letters or more starts with a capital ("Comparison of Various Designs")."""
    words = [w for w in re.findall(r"[^\W\d_][\w'’-]*", text) if len(w) >= 4]
    return bool(words) and all(w[0].isupper() for w in words)


def where(lines: list[str], n: int) -> str:
    """The part of the text that line n (1-based) lies in: "Table 2", "section 2. RESEARCH METHOD",
    "abstract" or "title lines" (see the module's docstring). A heading or a table's caption lies in
    the section or table it opens."""
    part, table, blanks = None, None, 0
    for ln in lines[:n]:
        if not ln.strip():
            blanks += 1
            if blanks >= 2:
                table = None
            continue
        blanks = 0
        if _HEADING.match(ln):
            part, table = "section " + " ".join(ln.split()), None
        elif _ABSTRACT.match(ln):
            part, table = "abstract", None
        elif _LABEL.match(ln):
            m = _TABLE.match(ln)
            table = f"Table {m['n']}" if m and _title_case(m["title"]) else None
    if table:
        return table
    if part:
        return part
    return "title lines" if any(_ABSTRACT.match(ln) for ln in lines[n - 1:]) else "abstract"


def quote(cite: str, needle: str, folder: Path = REFS) -> tuple[str, str, int]:
    """(citation, the line's text with its spaces collapsed, line number) of the first line of the
    document cited as `cite` that holds `needle`; the citation is e.g. "the DETSFF paper, Table 2"."""
    doc = document(cite, folder)
    lines = doc.lines()
    for n, ln in enumerate(lines, 1):
        if needle in ln:
            return f"{doc.cite}, {where(lines, n)}", " ".join(ln.split()), n
    raise ReferenceError(f'{doc.cite} ("{doc.title}"): "{needle}" not found (reference text changed?)')

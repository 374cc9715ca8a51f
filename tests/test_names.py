"""The project names no process, kit or simulator that is not installed (Specification S1.1, S12.5).

Every tracked file (git ls-files) is searched for the names of foreign processes, kits,
simulators and EDA vendors; a hit fails naming FILE:LINE.  Where the reference papers'
processes are meant, the project writes "the paper's 180 nm process" (the DETSFF paper,
"A low-power double-edge triggered static flip-flop (DETSFF)") and "the paper's 130 nm
simulation" / "... process" (the T-DETFF paper, "Multi-Threshold Based Low Power Dual Edge
Triggered Flip-Flop").

Not searched: docs/references/, the papers themselves and their index, copied verbatim by
`make references` from ../shared/seeds (they name their own tools; they stay untouched), with
the specification copied verbatim beside them (a kit file name it quotes holds a tool name).

The names below are written with a "|" inside ("gp|dk"), removed before matching, so this
file does not name them and is searched like every other file.  None of them is a name of
what is installed under $PDK_ROOT (sky130A, sky130_fd_sc_hd(ll), ihp-sg13g2, asap7, ...)
or a simulator the project runs (ngspice): test_names_are_not_installed checks that.
"""
import os
import re
from pathlib import Path

from conftest import ROOT, line_hits, tracked_files

# (what it is, regex with "|" inside the name; the "|" is removed before compiling)
FOREIGN = [
    # processes and kits
    ("process kit", r"gp|dk\d*"),               # also with its node number appended
    ("process kit", r"free|pdk\d*"),
    ("process kit", r"nan|gate"),
    ("process kit", r"gf1|80(mcu)?"),
    ("foundry", r"global ?foun|dries"),
    ("foundry", r"ts|mc"),
    ("foundry", r"u|mc"),
    ("foundry", r"sm|ic"),
    ("foundry", r"x-?f|ab"),
    ("foundry", r"tower ?ja|zz"),
    ("process kit", r"sky13|0b"),               # the kit here is sky130A only
    ("model set", r"predictive technology mo|del"),
    # simulators
    ("simulator", r"h-?sp|ice"),
    ("simulator", r"t-?sp|ice"),
    ("simulator", r"p-?sp|ice"),
    ("simulator", r"lt-?sp|ice"),
    ("simulator", r"spec|tre"),
    ("simulator", r"el|do"),
    ("simulator", r"ta|nner"),
    ("simulator", r"fine|sim"),
    ("simulator", r"xy|ce"),
    # EDA vendors and their tools
    ("vendor", r"cad|ence"),
    ("vendor", r"syn|opsys"),
    ("vendor", r"men|tor"),
    ("tool", r"virt|uoso"),
    ("tool", r"cal|ibre"),
    ("tool", r"prime ?t|ime"),
    ("tool", r"silicon ?sm|art"),
]

# a name is a whole word: no letter/digit before it, no letter after (digits may follow: a node)
PATTERN = re.compile("|".join(rf"(?<![a-z0-9_])(?:{rx.replace('|', '')})(?![a-z_])" for _, rx in FOREIGN),
                     re.IGNORECASE)


def hits(path: Path, rel: str) -> list[str]:
    """FILE:LINE: name  -- text, for every foreign name in one file."""
    return line_hits(path, rel, PATTERN)


def test_no_foreign_names_in_tracked_files():
    files = tracked_files()
    assert len(files) > 50, files
    bad = [h for f in files for h in hits(ROOT / f, f)]
    assert not bad, "foreign process/kit/simulator names (write \"the paper's 180 nm process\" / " \
                    "\"the paper's 130 nm simulation\" where a paper is meant):\n" + "\n".join(bad)


def test_scanner_finds_a_planted_name(tmp_path):
    word = "gp|dk".replace("|", "")
    f = tmp_path / "x.sp"
    f.write_text(f"* fine: L = 180 nm in SKY130, the paper's 180 nm process\n"
                 f"* bad: {word}180 and {word.upper()} 45\n* sky130A, asap7, ihp-sg13g2, ngspice\n")
    assert [h.split(": ")[0] for h in hits(f, "x.sp")] == ["x.sp:2", "x.sp:2"]


def test_names_are_not_installed():
    """The list names nothing installed: no kit or library under $PDK_ROOT, no tool the project runs."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    installed = {"sky130A", "sky130_fd_sc_hd", "sky130_fd_sc_hdll", "ihp-sg13g2", "asap7", "skywater-pdk",
                 "ngspice", "magic", "netgen", "klayout", "openroad", "yosys", "iverilog", "sta"}
    if root.is_dir():
        installed |= {p.name for p in root.iterdir()}
        installed |= {p.name for p in root.glob("*/libs.ref/*")}
    wrong = sorted(n for n in installed if PATTERN.search(n))
    assert not wrong, f"the forbidden list matches installed names: {wrong}"

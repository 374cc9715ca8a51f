# A project tree for the unmet list's presence checks (tests/test_spec.py): cells a_1 (built, in every
# view, measured), b_1 (built, no LEF view), c_1 (built, in every view, not measured), d_1 (no netlist).
[source.here]
command = "make here"
report = "reports/here.md"

[source.gone]
command = "make gone"
report = "reports/gone.md"

[source.tests]
command = "make test"
report = "tests/"

[[target]]
id = "cells"
spec = "S1.1"
what = "failing checks of four named cells, with their views"
source = "here"
figure = "signoff"
cells = ["a_1", "b_1", "c_1", "d_1"]
views = true
unit = "checks"
max = 0

[[target]]
id = "every"
spec = ["S1.2", "S1.3"]
what = "a figure of every cell of cells/"
source = "here"
figure = "ratio"
every_cell = true
unit = "x"
max = 1

[[target]]
id = "future"
spec = "S1.4"
what = "a figure whose command is not built"
source = "gone"
figure = "anything"
max = 1

[[target]]
id = "presence"
spec = "S1.5"
what = "two tests and two files"
source = "tests"
tests = ["tests/check_here.py::test_present", "tests/check_here.py::test_absent"]
files = ["lib/sky130_iw_sc_hd.lef", "lib/sky130_iw_sc_hd.spice"]

[[target]]
id = "stated"
spec = "S2.1"
what = "a figure that is stated, not limited"
source = "here"
figure = "retention"
stated = true
unit = "s"

# Test targets (tests/test_targets.py): one figure limited on each side, one from above only.
[source.bench]
command = "make nothing"
report = "reports/nothing.md"

[[target]]
id = "speed"
spec = "S11.4"
what = "a figure limited from above"
source = "bench"
figure = "seconds"
unit = "s"
max = 1.0

[[target]]
id = "window"
spec = ["S11.1", "S11.2"]
what = "a figure limited on both sides"
source = "bench"
figure = "ratio"
unit = "x"
min = 0.5
max = 2.0

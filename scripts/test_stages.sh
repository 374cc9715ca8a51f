#!/usr/bin/env bash
# `make test`: build the cells, the leakage assertion, the characterization, then the test suite; each stage timed,
# the times printed at the end, then the list of items not yet built or met (UNMET: n of m items and its rows), whatever the result.
# Exit non-zero when any stage fails.
set -u
IW=${IW:-.venv/bin/itemweave}
PY=${PY:-.venv/bin/python}
JOBS=${JOBS:-$(nproc)}
declare -a NAMES TIMES RCS
stage() {
    local name=$1; shift
    local t0=$(date +%s)
    echo "== stage: $name"
    "$@"
    local rc=$?
    NAMES+=("$name"); TIMES+=($(( $(date +%s) - t0 ))); RCS+=($rc)
    return $rc
}
rc=0
stage "build cells" "$IW" build cells || rc=1
# the leakage assertion of `make leakage`, its report written under build/ (make test changes no tracked file)
# (in this run's own folder: a `make leakage` or another `make test` at the same time writes elsewhere)
RUN=build/runs/test-$$
rm -rf "$RUN"
# (the main runs only: the gmin and finer-step check runs of `make leakage` triple its time; tests/test_leakage.py
# runs the finer-step check on one dual-edge flop)
stage "leakage (scripts/leakage.py)" "$PY" scripts/leakage.py -j "$JOBS" --no-checks --build "$RUN/leakage" \
    --out "$RUN/leakage/leakage.md" --figures "$RUN/leakage/figures" || rc=1
# is lib/ current? provenance keys of every characterization job + sampled re-simulation
# (itemweave/charlib/regen.py; `make liberty-regen` is the full re-characterization)
# tests/test_sleep_liberty.py compares the Liberty with this run's sleep bench instead of simulating it again
export IW_LEAKAGE_RUN="$PWD/$RUN/leakage/leakage.json"
stage "liberty check (itemweave liberty --check -j $JOBS)" "$IW" liberty --check --jobs "$JOBS" --out lib || rc=1
stage "test suite (pytest -n $JOBS)" "$PY" -m pytest -n "$JOBS" -q tests || rc=1
# reports/unmet.md must be the list computed now from targets.toml and reports/figures/*.json, and every
# item of docs/references/SPECIFICATION.md named by a target
stage "unmet list current (itemweave unmet --check)" "$IW" unmet --check >/dev/null || rc=1
echo "== stage times"
for i in "${!NAMES[@]}"; do
    printf '  %-32s %5d s  %s\n' "${NAMES[$i]}" "${TIMES[$i]}" "$([ "${RCS[$i]}" = 0 ] && echo ok || echo FAILED)"
done
# the items not yet built or met, at the very end of every run, pass or fail (reports/unmet.md)
echo "== items of the specification not yet built or met (targets.toml; reports/unmet.md; make release refuses while any is listed)"
"$IW" unmet || rc=1
exit $rc

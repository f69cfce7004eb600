#!/usr/bin/env bash
# make test: every stage runs, each is timed, and the last line counts them
set -u
cd "$(dirname "$0")/.."

cores=$(nproc)
passed=0
failed=0
summary=()

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name"
    if "$@"; then
        passed=$((passed + 1))
        result=passed
    else
        failed=$((failed + 1))
        result=FAILED
    fi
    local minutes
    minutes=$(awk -v s=$((SECONDS - start)) 'BEGIN { printf "%.1f", s / 60 }')
    summary+=("$(printf '%-22s %-7s %5s min' "$name" "$result" "$minutes")")
}

# signoff's own exit code: 0 for PASS and OPEN, 1 for FAIL, 2 for ERROR
signoff_run() {
    signoff run -j "$cores" "$1" 2>&1 | tee "build/$(basename "$1" .toml).signoff.txt"
    return "${PIPESTATUS[0]}"
}

mkdir -p build
stage netlists make --no-print-directory netlists
stage layouts make --no-print-directory gds
stage pytest "$PYTHON" -m pytest -q -p no:cacheprovider
stage signoff-primitives signoff_run signoff/primitives.toml
stage signoff-tsens signoff_run signoff/tsens.toml

echo "=== pending (signoff/pending)"
grep -vE '^\s*(#|$)' signoff/pending || echo "(empty)"

echo "=== stages"
printf '%s\n' "${summary[@]}"
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]

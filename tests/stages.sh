#!/usr/bin/env bash
# make test: every stage runs, each is timed, and the last line counts them
set -u
cd "$(dirname "$0")/.."

cores=$(nproc)
passed=0
open=0
failed=0
summary=()

stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "=== $name"
    verdict=
    if ! "$@"; then
        failed=$((failed + 1))
        result=FAILED
    elif [ "$verdict" = OPEN ]; then
        open=$((open + 1))
        result=open
    else
        passed=$((passed + 1))
        result=passed
    fi
    local minutes
    minutes=$(awk -v s=$((SECONDS - start)) 'BEGIN { printf "%.1f", s / 60 }')
    summary+=("$(printf '%-22s %-7s %5s min' "$name" "$result" "$minutes")")
}

# signoff exits 0 on PASS, OPEN and PARTIAL, so the stage reads the verdict
# from its last line. OPEN is counted apart and fails nothing; PARTIAL fails,
# because the stages run whole.
signoff_run() {
    local log
    log="build/$(basename "$1" .toml).signoff.txt"
    signoff run -j "$cores" "$1" 2>&1 | tee "$log"
    local status=${PIPESTATUS[0]}
    local tag word
    read -r tag word _ < <(tail -n 1 "$log")
    if [ "${tag:-}" = SIGNOFF ]; then
        verdict=${word%:}
    fi
    case "$status $verdict" in
        "0 PASS" | "0 OPEN")
            return 0 ;;
    esac
    echo "signoff exited $status, verdict ${verdict:-missing}"
    return 1
}

mkdir -p build
stage netlists make --no-print-directory netlists
stage layouts make --no-print-directory gds
stage ringcheck make --no-print-directory ringcheck
stage reslength make --no-print-directory reslength
stage pytest "$PYTHON" -m pytest -q -p no:cacheprovider
stage signoff-primitives signoff_run signoff/primitives.toml
stage signoff-tsens signoff_run signoff/tsens.toml

echo "=== pending (signoff/pending)"
grep -vE '^\s*(#|$)' signoff/pending || echo "(empty)"

echo "=== stages"
printf '%s\n' "${summary[@]}"
echo "$passed passed, $open open, $failed failed"
[ "$failed" -eq 0 ]

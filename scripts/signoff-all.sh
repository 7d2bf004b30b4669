#!/usr/bin/env bash
# Sign-off of every configuration

set -uo pipefail

mkdir -p build
failed=()

# run each configuration in turn
for config in "$@"; do
    name=$(basename "$config" .toml)
    log="build/signoff-$name.txt"
    echo "== signoff run $config"
    signoff run "$config" 2>&1 | tee "$log"
    status=${PIPESTATUS[0]}
    verdict=$(tail -n 1 "$log")

    # accept only PASS or OPEN with a zero exit
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) status=1 ;;
    esac
    if [ "$status" -ne 0 ]; then
        failed+=("$name")
    fi
    echo "== $name: exit $status, $verdict"
done

# print the open items
echo
echo "== signoff/pending"
cat signoff/pending

if [ ${#failed[@]} -gt 0 ]; then
    echo "== failed: ${failed[*]}"
    exit 1
fi
echo "== every configuration ended in PASS or OPEN"

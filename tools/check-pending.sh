#!/usr/bin/env bash
# Checks the list of unmet figures (signoff/pending) against the plan's rule that accuracy
# gates (held-out corners, timed paths, signoff arcs and reference) never stand on it.
# Rows are KEY<whitespace>REASON; blank lines and lines starting with # are comments.
# Fails on: a missing file; a row without a reason; a key whose CHECK (the second field of
# NAME:CHECK:ITEM) names an accuracy check: arcs, reference, held-out or heldout, timed or
# timed path, whatever its NAME; a key naming load_by_cell_input or check_load anywhere
# (hyphens read as underscores). An ITEM may name a held-out corner (a corner's library not
# written yet, vicorner:liberty:heldout_.../present). Only keys are judged; a reason may name a
# gate (the Icarus COND row names its stand-in).
# Usage: check-pending.sh [FILE]   (default signoff/pending)
#        check-pending.sh --self-test
set -euo pipefail

check() {
    local file=$1 n=0 line key reason
    [[ -f $file ]] || { echo "check-pending: $file: missing" >&2; return 1; }
    while IFS= read -r line || [[ -n $line ]]; do
        n=$((n + 1))
        line=${line#"${line%%[![:space:]]*}"}
        [[ -z $line || $line == \#* ]] && continue
        read -r key reason <<<"$line"
        if [[ -z ${reason:-} ]]; then
            echo "check-pending: $file:$n: row '$key' has no reason" >&2; return 1
        fi
        local k=${key,,}
        k=${k//-/_}
        local check_field
        check_field=$(cut -d: -f2 <<<"$k")
        if [[ $check_field =~ ^(arcs|reference|held-?out|timed) || $k == *load_by_cell_input* || $k == *check_load* ]]; then
            echo "check-pending: $file:$n: row '$key' names an accuracy gate, which never stands on the list" >&2
            return 1
        fi
    done <"$file"
}

self_test() {
    local dir bad=0
    dir=$(mktemp -d)
    trap 'rm -rf "$dir"' RETURN
    printf '# comment\n\nvicorner:liberty:sg13g2_xor2_1/hot_lowsupply/present  not built yet\nvicorner:icarus_cond  tool: Icarus 13 ignores COND IOPATH; the timed-path gate uses a stand-in\n' >"$dir/clean"
    printf 'vicorner:liberty:heldout_ss_1p14V_0C/present  process ss not built yet\n' >>"$dir/clean"
    printf 'vicorner:arcs:x  y\n' >"$dir/gate"
    printf 'plan:heldout:ss  y\n' >"$dir/gate2"
    printf 'plan:check:load_by_cell_input  y\n' >"$dir/gate3"
    printf 'plan:check:Load-By-Cell-Input  y\n' >"$dir/gate4"
    printf 'vicorner:liberty:x\n' >"$dir/noreason"
    if ! check "$dir/clean" 2>/dev/null; then echo "self-test: clean file failed" >&2; bad=1; fi
    if check "$dir/gate" 2>/dev/null; then echo "self-test: vicorner:arcs row passed" >&2; bad=1; fi
    if check "$dir/gate2" 2>/dev/null; then echo "self-test: plan:heldout row passed" >&2; bad=1; fi
    if check "$dir/gate3" 2>/dev/null; then echo "self-test: load_by_cell_input row passed" >&2; bad=1; fi
    if check "$dir/gate4" 2>/dev/null; then echo "self-test: Load-By-Cell-Input row passed" >&2; bad=1; fi
    if check "$dir/noreason" 2>/dev/null; then echo "self-test: reasonless row passed" >&2; bad=1; fi
    if check "$dir/absent" 2>/dev/null; then echo "self-test: missing file passed" >&2; bad=1; fi
    [[ $bad == 0 ]] && echo "check-pending self-test: 7 cases as expected"
    return "$bad"
}

case "${1:-}" in
    --self-test) self_test ;;
    *) check "${1:-signoff/pending}" && echo "check-pending: ${1:-signoff/pending}: no accuracy gate listed" ;;
esac

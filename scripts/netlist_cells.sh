#!/usr/bin/env bash
# Netlist every cells/*.sch into a SPICE subcircuit, by default under build/netlists
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
out=${1:-$root/build/netlists}
mkdir -p "$out"
out=$(cd "$out" && pwd)

: "${PDK_ROOT:?PDK_ROOT must point at the folder that holds ihp-sg13g2}"
export PDK_ROOT
rcfile=$root/cells/xschemrc
kit_rc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc

# Tool checks
command -v xschem >/dev/null || { echo "xschem is not on PATH" >&2; exit 1; }
[[ -f $kit_rc ]] || { echo "kit xschemrc not found: $kit_rc" >&2; exit 1; }

# Without a .xschem folder in HOME some xschem runs exit 1 and write no netlist.
mkdir -p "$HOME/.xschem"

# ERC waivers
# fgcell: the floating gate has no driver by design, which xschem reports as an
# error and answers with exit status 10 although the netlist is complete.
declare -A waiver=([fgcell]='^Error: undriven node: fg$')

logs=$(mktemp -d)
trap 'rm -rf "$logs"' EXIT

shopt -s nullglob
sheets=("$root"/cells/*.sch)
(( ${#sheets[@]} )) || { echo "no sheets in $root/cells" >&2; exit 1; }

failed=0
for sheet in "${sheets[@]}"; do
    name=$(basename "$sheet" .sch)
    netlist=$out/$name.spice
    log=$logs/$name.log
    rm -f "$netlist"

    # top_is_subckt writes a real .subckt/.ends pair instead of **.subckt.
    # Disk undo breaks when ten or more xschem runs start within one second.
    status=0
    xschem -n -s -q -x --rcfile "$rcfile" \
        --tcl 'set top_is_subckt 1; set undo_type memory' \
        -o "$out" -N "$name.spice" -l "$log" "$sheet" \
        </dev/null >/dev/null 2>&1 || status=$?

    problems=$(grep -E '^Error|not found' "$log" || true)
    waived=0
    if [[ -n ${waiver[$name]:-} ]] && grep -qE "${waiver[$name]}" <<<"$problems"; then
        problems=$(grep -Ev "${waiver[$name]}" <<<"$problems" || true)
        waived=1
    fi

    if [[ -n $problems ]]; then
        echo "$name: xschem reported:" >&2
        sed 's/^/    /' <<<"$problems" >&2
        failed=1
    elif (( status != 0 && ! waived )); then
        echo "$name: xschem exit status $status" >&2
        failed=1
    elif [[ ! -s $netlist ]]; then
        echo "$name: no netlist written (xschem exit status $status)" >&2
        failed=1
    elif ! grep -qE "^\.subckt $name( |$)" "$netlist" || ! grep -qE '^\.ends' "$netlist"; then
        echo "$name: netlist has no .subckt $name ... .ends block" >&2
        failed=1
    elif grep -q 'IS MISSING' "$netlist"; then
        echo "$name: netlist has missing instances" >&2
        failed=1
    else
        echo "$name -> ${netlist#"$root"/}"
    fi
done

exit "$failed"

#!/bin/sh
# xschem netlists: block BLOCK... (build/xschem/BLOCK.spice, or in $NETLIST_DIR), benches BLOCK... or bench NAME... (benches/NAME.sp)
set -eu
cd "$(dirname "$0")/.."
export PDK=ihp-sg13g2
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds ihp-sg13g2}"

fail() {
    echo "benches/netlist.sh: $*" >&2
    exit 1
}

# xschem mutes itself unless stdin is a pipe, hence the ": |"
run_xschem() {
    log=$1
    shift
    : | xschem -n -s -q -x --rcfile xschem/xschemrc "$@" >"$log" 2>&1
}

check_symbols() {
    if grep -q 'IS MISSING' "$1"; then
        fail "$1 has missing symbols: $(grep 'IS MISSING' "$1" | tr -s ' ')"
    fi
    # xschem writes a lone ? where a tcleval failed, such as a measure of a missing fragment
    if grep -qx '?' "$1"; then
        fail "$1 has a failed tcleval (a line that reads ?), see the log beside it"
    fi
}

netlist_block() {
    block=$1
    schematic=xschem/$block.sch
    symbol=xschem/$block.sym
    folder=${NETLIST_DIR:-build/xschem}
    netlist=$folder/$block.spice
    log=$folder/$block.log
    [ -f "$schematic" ] || fail "no $schematic"
    [ -f "$symbol" ] || fail "no $symbol, so the port order is unknown"
    rm -f "$netlist"

    mkdir -p "$folder"
    run_xschem "$log" --tcl 'set top_is_subckt 1; set undo_type memory' -o "$folder" "$schematic" ||
        fail "xschem failed on $schematic, see $log"
    [ -s "$netlist" ] || fail "xschem wrote no $netlist, see $log"
    check_symbols "$netlist"

    # xschem takes the port order from the symbol only when it finds it
    ports=$(sed -n 's/^B 5 .*{name=\([^ }]*\).*/\1/p' "$symbol" | tr '\n' ' ' | sed 's/ $//')
    grep -qx ".subckt $block $ports" "$netlist" ||
        fail "$netlist does not open with .subckt $block $ports"
    grep -qx '.ends' "$netlist" || fail "$netlist has no .ends"
}

netlist_bench() {
    bench=$1
    schematic=xschem/tb/$bench.sch
    raw=build/xschem/tb/$bench.spice
    log=build/xschem/tb/$bench.log
    deck=benches/$bench.sp
    [ -f "$schematic" ] || fail "no $schematic"
    rm -f "$raw"

    run_xschem "$log" --tcl 'set undo_type memory' -o build/xschem/tb "$schematic" ||
        fail "xschem failed on $schematic, see $log"
    [ -s "$raw" ] || fail "xschem wrote no $raw, see $log"
    check_symbols "$raw"

    # title line, and paths made relative to the project
    awk -v title="* $bench: netlisted by xschem from $schematic with benches/netlist.sh" \
        -v root="$(pwd)/" -v physical_root="$(pwd -P)/" '
        function strip(line, prefix,    at) {
            while ((at = index(line, prefix)) > 0)
                line = substr(line, 1, at - 1) substr(line, at + length(prefix))
            return line
        }
        NR == 1 { print title; if ($0 == "") next }
        { print strip(strip($0, root), physical_root) }
    ' "$raw" >"$deck.tmp"

    absolute=$(grep -Em1 '(^|[ ={("'"'"'])/[A-Za-z0-9._-]+/' "$deck.tmp" || true)
    if [ -n "$absolute" ]; then
        rm -f "$deck.tmp"
        fail "$deck would hold an absolute path: $absolute"
    fi
    if ! grep -qi '^\.end$' "$deck.tmp"; then
        rm -f "$deck.tmp"
        fail "$deck has no .end"
    fi
    mv "$deck.tmp" "$deck"
}

[ $# -ge 2 ] || fail "usage: benches/netlist.sh block|benches|bench NAME..."
mode=$1
shift

# Parallel xschem runs can exit 1 without a netlist while this folder is missing
mkdir -p "$HOME/.xschem" build/xschem/tb

case $mode in
    block)
        for block in "$@"; do
            netlist_block "$block"
        done
        ;;
    benches)
        for block in "$@"; do
            found=0
            for schematic in xschem/tb/"$block"_*.sch; do
                [ -f "$schematic" ] || continue
                netlist_bench "$(basename "$schematic" .sch)"
                found=1
            done
            [ $found -eq 1 ] || fail "no testbench xschem/tb/${block}_*.sch"
        done
        ;;
    bench)
        for bench in "$@"; do
            netlist_bench "$bench"
        done
        ;;
    *)
        fail "unknown mode $mode, expected block, benches or bench"
        ;;
esac

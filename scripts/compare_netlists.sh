#!/bin/bash
# ----------------------------------------------------------------------------
# compare_netlists.sh  leaf netlists of two sheet revisions compared
# ----------------------------------------------------------------------------

# usage: scripts/compare_netlists.sh [OLD] [NEW]
# OLD is a revision (default e8cdbd2), NEW a revision or a folder of sheets
# (default xschem/). Results go to build/compare, or to $COMPARE_DIR.

set -u

old=${1:-e8cdbd2}
root=$(git rev-parse --show-toplevel)
new=${2:-$root/xschem}
folder=$(realpath -m "${COMPARE_DIR:-$root/build/compare}")
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
xschemrc=$PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc
setup=$PDK_ROOT/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl
cells="tgate opamp cmfb lshift nonoverlap bias"

mkdir -p "$folder/old" "$folder/new" "$folder/lvs" "$HOME/.xschem"

# xschem looks a bare file name up in its library path, so every sheet is
# given by its absolute path
sheet() {
    if [ -d "$2" ]; then
        cp "$2/$3.sch" "$4/$3.sch"
    else
        git -C "$root" show "$2:xschem/$3.sch" > "$4/$3.sch"
    fi
}

netlist() {
    xschem -n -s -q -x --rcfile "$xschemrc" \
        --tcl "set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$root/xschem" \
        -o "$2" --netlist_filename "$3.spice" "$1" > "$2/$3.log" 2>&1
    test -s "$2/$3.spice"
}

# ----------------------------------------------------------------------------
# Netlists, netgen and instance lines
# ----------------------------------------------------------------------------

status=0
printf '%-11s %9s %8s %5s  %-24s %s\n' cell instances devices nets netgen lines
for cell in $cells; do
    if ! sheet old "$old" "$cell" "$folder/old" || ! sheet new "$new" "$cell" "$folder/new"; then
        echo "$cell: sheet not found"
        status=1
        continue
    fi
    if ! netlist "$folder/old/$cell.sch" "$folder/old" "$cell" || \
       ! netlist "$folder/new/$cell.sch" "$folder/new" "$cell"; then
        echo "$cell: xschem wrote no netlist"
        status=1
        continue
    fi

    netgen -batch lvs "$folder/old/$cell.spice $cell" "$folder/new/$cell.spice $cell" \
        "$setup" "$folder/lvs/$cell.out" > "$folder/lvs/$cell.log" 2>&1
    result=$(sed -n 's/^Final result: *//p' "$folder/lvs/$cell.out" | tail -1)
    devices=$(sed -n 's/^Circuit 1 contains \([0-9]*\) devices.*/\1/p' "$folder/lvs/$cell.log" | tail -1)
    nets=$(sed -n 's/^Circuit 1 contains \([0-9]*\) nets.*/\1/p' "$folder/lvs/$cell.log" | tail -1)
    case $result in "Circuits match uniquely.") ;; *) status=1 ;; esac

    # netgen with the kit's setup swaps drain and source, merges parallel
    # devices, drops ng and skips the cparasitic loads, so the sorted instance
    # lines are compared as well
    if diff <(grep '^X' "$folder/old/$cell.spice" | sort) \
            <(grep '^X' "$folder/new/$cell.spice" | sort) > "$folder/lvs/$cell.diff"; then
        lines=same
    else
        lines=differ
        status=1
    fi
    instances=$(grep -c '^X' "$folder/new/$cell.spice")
    printf '%-11s %9s %8s %5s  %-24s %s\n' "$cell" "$instances" "${devices:-?}" "${nets:-?}" \
        "${result:-no result}" "$lines"
done

exit $status

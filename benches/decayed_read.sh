#!/bin/sh
# decayed_read at fs and sf, both supply ends and both temperature ends, two runs at a time, with a summary of the
# ladder reads in the given folder. A run that did not finish or printed no ladder result fails the script. A second
# argument "summary" rebuilds the summary from the runs already in the folder.
set -u
out=${1:-build/decayed_reads}
mode=${2:-run}
mkdir -p "$out"

one_run() {
    name=$1
    corner=$2
    vdd=$3
    temp=$4
    /usr/bin/time -f "%U %S" -o "$out/$name.time" \
        signoff sim signoff/diet_sense.toml decayed_read --corner "$corner" --at "vdd=$vdd" --at "temp=$temp" \
        --out "$out/$name" > "$out/$name.out" 2>&1
    echo $? > "$out/$name.rc"
}

# RUNS
# Each corner at its own temperature first, then at the other end of the range
if [ "$mode" != summary ]; then
    one_run fs_1v95_0c fs 1.95 0 & one_run fs_1v4_0c fs 1.4 0 & wait
    one_run sf_1v4_70c sf 1.4 70 & one_run sf_1v95_70c sf 1.95 70 & wait
    one_run fs_1v95_70c fs 1.95 70 & one_run fs_1v4_70c fs 1.4 70 & wait
    one_run sf_1v4_0c sf 1.4 0 & one_run sf_1v95_0c sf 1.95 0 & wait
fi

# SUMMARY
summary="$out/summary.txt"
status=0
{
    echo "decayed_read, one row with a ladder of erased levels, each '1' after a '0', read at 640 kb/s"
    echo "limit: lowest ladder level at and above which every '1' read right within 300 ns"
    echo
    for name in fs_1v95_0c fs_1v4_0c fs_1v95_70c fs_1v4_70c sf_1v4_70c sf_1v95_70c sf_1v4_0c sf_1v95_0c; do
        log=$(find "$out/$name" -name run.log -path "*decayed_read*" 2>/dev/null | head -n 1)
        rc=$(cat "$out/$name.rc" 2>/dev/null || echo missing)
        cpu=$(awk '{ printf "%.0f", $1 + $2 }' "$out/$name.time" 2>/dev/null)
        if [ -z "$log" ] || ! grep -q "^passed_levels *= " "$log"; then
            echo "$name: FAIL, no ladder result (signoff exit $rc, see $out/$name.out)"
            status=1
            continue
        fi
        figure() { awk -v key="$1" '$1 == key && $2 == "=" { printf "%g", $3; exit }' "$log"; }
        passed=$(figure passed_levels)
        limit=$(figure erased_read_limit_v)
        [ -n "$limit" ] || limit="above the ladder"
        warnings=$(awk '$1 == "cosim_warnings" && $2 == "=" { print $3; exit }' "$(dirname "$log")/post.log" \
            2>/dev/null)
        if [ "$warnings" != 0 ]; then
            [ -n "$warnings" ] || warnings="not counted"
            status=1
        fi
        [ "$rc" = 0 ] || status=1
        echo "$name: limit $limit V ($passed levels passed), '0' errors $(figure zero_errors), ReadSyn missing" \
            "$(figure readsyn_missing), FG move $(figure fg_drift_mv) mV, co-simulation warnings $warnings," \
            "signoff exit $rc, $cpu CPU s"
        for k in 1 2 3 4 5 6 7 8; do
            access=$(figure one${k}_forward_access_ns |
                awk '{ if ($1 >= 1e6) print "none, DOUT did not cross"; else print $1 " ns" }')
            echo "    one$k $(figure one${k}_level_v) V: ok $(figure one${k}_forward_ok), access $access"
        done
    done
} > "$summary"
cat "$summary"
exit $status

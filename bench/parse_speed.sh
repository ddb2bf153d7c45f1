#!/usr/bin/env bash
# Liberty parse speed: `imdel lib show` against OpenSTA's read_liberty and
# the Python package liberty-parser on two sky130_fd_sc_hd kit files.
#
# Usage: bench/parse_speed.sh [IMDEL [PYTHON]]
#   IMDEL   the imdel binary (default build/target/release/imdel)
#   PYTHON  a Python with liberty-parser installed (default $PYTHON, else
#           build/venv/bin/python); make one with
#           python3 -m venv build/venv && build/venv/bin/pip install liberty-parser==0.0.29 numpy
# Environment: STA (default sta), RUNS (default 5), PDK_ROOT (default /opt/pdk).
#
# Each file is timed RUNS times in rounds of imdel, sta, liberty-parser,
# with /usr/bin/time for wall time and peak memory; the medians go to
# reports/parse_speed.md. Any tool that is missing or fails stops the run.
# Other work slows every tool, so run it on quiet cores, for example
# `taskset -c 6,7 bench/parse_speed.sh`; the report says which cores it had.
set -euo pipefail

command_line="bench/parse_speed.sh${*:+ $*}"
root="$(cd "$(dirname "$0")/.." && pwd)"
absolute() { case "$1" in /*) echo "$1" ;; *) echo "$PWD/$1" ;; esac; }
imdel="$(absolute "${1:-$root/build/target/release/imdel}")"
python="$(absolute "${2:-${PYTHON:-$root/build/venv/bin/python}}")"
sta="${STA:-sta}"
runs="${RUNS:-5}"
kit="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib"
files=(sky130_fd_sc_hd__tt_025C_1v80.lib sky130_fd_sc_hd__ff_n40C_1v95_ccsnoise.lib)
tools=(imdel sta liberty-parser)
target=0.3
report="$root/reports/parse_speed.md"

die() {
    echo "parse_speed: $*" >&2
    exit 1
}

# Check that every tool and file is there before timing anything
[ -x /usr/bin/time ] || die "/usr/bin/time is missing (apt-get install time)"
[ -x "$imdel" ] || die "no imdel binary at $imdel (cargo build --release --locked)"
command -v "$sta" >/dev/null || die "OpenSTA ($sta) is not on PATH"
[ -x "$python" ] || die "no Python at $python; make one with: python3 -m venv build/venv && build/venv/bin/pip install liberty-parser==0.0.29 numpy"
"$python" -c 'import liberty.parser' 2>/dev/null || die "$python cannot import liberty.parser (pip install liberty-parser==0.0.29 numpy)"
for file in "${files[@]}"; do
    [ -f "$kit/$file" ] || die "kit file $kit/$file is missing"
done
[[ "$runs" =~ ^[1-9][0-9]*$ ]] || die "RUNS must be a positive count, not $runs"

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# One timed run of one tool on one file: appends "wall_s peak_kb" to its list
# and leaves it in $work/time
run() {
    local tool=$1 file=$2 path="$kit/$2" times="$work/time"
    local command=()
    case "$tool" in
        imdel) command=("$imdel" lib show "$path") ;;
        sta)
            echo "read_liberty $path" >"$work/read.tcl"
            command=("$sta" -no_init -no_splash -exit "$work/read.tcl")
            ;;
        liberty-parser)
            command=("$python" -c 'import sys
from liberty.parser import parse_liberty
with open(sys.argv[1]) as source:
    parse_liberty(source.read())' "$path")
            ;;
    esac
    if ! /usr/bin/time -f "%e %M" -o "$times" "${command[@]}" >"$work/out" 2>"$work/err"; then
        echo "FAILED"
        tail -n 20 "$work/err" >&2
        die "$tool failed on $file"
    fi
    # sta reports some faults without a failing exit status
    if [ "$tool" = sta ] && grep -q '^Error' "$work/out" "$work/err"; then
        echo "FAILED"
        grep '^Error' "$work/out" "$work/err" >&2
        die "sta reported an error on $file"
    fi
    tail -n 1 "$times" >>"$work/$tool.$file"
}

# Median of one column (1 wall, 2 peak kB) of a tool's runs on a file
median() {
    cut -d ' ' -f "$3" "$work/$1.$2" | sort -g | awk '{ value[NR] = $1 } END {
        if (NR % 2) print value[(NR + 1) / 2]; else print (value[NR / 2] + value[NR / 2 + 1]) / 2 }'
}

commit="$(git -C "$root" rev-parse --short HEAD)"
if ! git -C "$root" diff --quiet HEAD -- . ':!reports/parse_speed.md'; then
    commit="$commit (with uncommitted changes)"
fi
cores="$(getconf _NPROCESSORS_ONLN)"
allowed="$(awk '/^Cpus_allowed_list/ { print $2 }' /proc/self/status)"
load_before="$(cut -d ' ' -f 1-3 /proc/loadavg)"
sta_version="$("$sta" -version 2>&1 | head -n 1)"
lp_version="$("$python" -c 'from importlib.metadata import version; print(version("liberty-parser"))')"
python_version="$("$python" -c 'import platform; print(platform.python_version())')"

echo "parse_speed: commit $commit, $cores cores, running on CPUs $allowed, $runs rounds"
start=$SECONDS
for file in "${files[@]}"; do
    for round in $(seq "$runs"); do
        for tool in "${tools[@]}"; do
            printf 'parse_speed: %s round %d/%d %-14s ' "$file" "$round" "$runs" "$tool"
            run "$tool" "$file"
            read -r wall peak <"$work/time"
            printf '%6.2f s %8.1f MB\n' "$wall" "$(awk -v kb="$peak" 'BEGIN { print kb / 1024 }')"
        done
    done
done
load_after="$(cut -d ' ' -f 1-3 /proc/loadavg)"
echo "parse_speed: timing took $((SECONDS - start)) s"

# Write the report
{
    echo "# Liberty parse speed"
    echo
    echo "Generated by \`bench/parse_speed.sh\`, which writes this file; do not edit it by hand."
    echo
    echo "Command: \`$command_line\` at commit $commit."
    if [ "$allowed" != "0-$((cores - 1))" ]; then
        echo "The machine has $cores cores; the run was pinned to CPUs $allowed (\`taskset -c $allowed\`)."
    else
        echo "The machine has $cores cores; the run could use all of them."
    fi
    echo "Load average (1, 5, 15 min) was $load_before before the run and $load_after after it."
    echo
    echo "Each tool read each file $runs times, in rounds of imdel, OpenSTA and liberty-parser, timed by \`/usr/bin/time\` (wall time to 0.01 s, peak resident memory). The table gives medians."
    echo
    echo "- imdel: \`imdel lib show FILE\`"
    echo "- OpenSTA $sta_version: \`sta -no_init -no_splash -exit\` on a script with \`read_liberty FILE\`"
    echo "- liberty-parser $lp_version on Python $python_version: \`liberty.parser.parse_liberty\` on the file's text"
    echo
    echo "| file | size (MB) | imdel (s) | OpenSTA (s) | liberty-parser (s) | imdel (MB) | OpenSTA (MB) | liberty-parser (MB) | imdel / OpenSTA | imdel / liberty-parser |"
    echo "|---|---|---|---|---|---|---|---|---|---|"
    met=yes
    for file in "${files[@]}"; do
        size="$(stat -c %s "$kit/$file")"
        row="| ${file%.lib} | $(awk -v b="$size" 'BEGIN { printf "%.1f", b / 1e6 }')"
        for tool in "${tools[@]}"; do
            row="$row | $(median "$tool" "$file" 1 | awk '{ printf "%.2f", $1 }')"
        done
        for tool in "${tools[@]}"; do
            row="$row | $(median "$tool" "$file" 2 | awk '{ printf "%.0f", $1 / 1024 }')"
        done
        imdel_wall="$(median imdel "$file" 1)"
        sta_ratio="$(awk -v a="$imdel_wall" -v b="$(median sta "$file" 1)" 'BEGIN { printf "%.3f", a / b }')"
        lp_ratio="$(awk -v a="$imdel_wall" -v b="$(median liberty-parser "$file" 1)" 'BEGIN { printf "%.4f", a / b }')"
        awk -v r="$sta_ratio" -v t="$target" 'BEGIN { exit !(r <= t) }' || met=no
        echo "$row | $sta_ratio | $lp_ratio |"
    done
    echo
    if [ "$met" = yes ]; then
        echo "Target met: imdel takes at most $target of OpenSTA's time on both files."
    else
        echo "Target NOT met: imdel takes more than $target of OpenSTA's time on at least one file."
    fi
} >"$report"

echo "parse_speed: wrote $report"
cat "$report"

#!/usr/bin/env bash
# Liberty parse speed against OpenSTA and liberty-parser
# usage: bench/parse_speed.sh [IMDEL [PYTHON]], with STA, RUNS, PDK_ROOT and SCANNER_COMMIT from the environment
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
tools=(imdel scanner sta liberty-parser)
# The last commit whose liberty crate parsed with the hand-written byte scanner
scanner_commit="${SCANNER_COMMIT:-6c18e93}"
scanner_source="$root/build/scanner-src"
scanner="$root/build/scanner-target/release/imdel"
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
[ -x "$python" ] || die "no Python at $python; make one with: make venv"
"$python" -c 'import liberty.parser' 2>/dev/null || die "$python cannot import liberty.parser (pip install liberty-parser==0.0.29 numpy)"
for file in "${files[@]}"; do
    [ -f "$kit/$file" ] || die "kit file $kit/$file is missing"
done
[[ "$runs" =~ ^[1-9][0-9]*$ ]] || die "RUNS must be a positive count, not $runs"
git -C "$root" cat-file -e "$scanner_commit^{commit}" 2>/dev/null || die "scanner commit $scanner_commit is not in the repository"

# Build the scanner's imdel into its own target folder, so that both
# parsers are timed in the same rounds (a no-op once it is built)
echo "parse_speed: building the scanner of commit $scanner_commit"
rm -rf "$scanner_source"
mkdir -p "$scanner_source"
git -C "$root" archive "$scanner_commit" | tar -x -C "$scanner_source"
(cd "$scanner_source" && CARGO_TARGET_DIR="$root/build/scanner-target" cargo build --release --locked -p imdel --quiet) ||
    die "the scanner of commit $scanner_commit does not build"
[ -x "$scanner" ] || die "no scanner binary at $scanner"

work="$(mktemp -d)"
trap 'rm -rf "$work"' EXIT

# One timed run of one tool on one file: appends "wall_s peak_kb" to its list
# and leaves it in $work/time
run() {
    local tool=$1 file=$2 path="$kit/$2" times="$work/time"
    local command=()
    case "$tool" in
        imdel) command=("$imdel" lib show "$path") ;;
        scanner) command=("$scanner" lib show "$path") ;;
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
    if ! /usr/bin/time -f "%e %M %U %S" -o "$times" "${command[@]}" >"$work/out" 2>"$work/err"; then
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
    tail -n 1 "$times" | awk '{ print $1, $2, $3 + $4 }' >>"$work/$tool.$file"
}

# Median of one column (1 wall, 2 peak kB, 3 CPU) of a tool's runs on a file
median() {
    cut -d ' ' -f "$3" "$work/$1.$2" | sort -g | awk '{ value[NR] = $1 } END {
        if (NR % 2) print value[(NR + 1) / 2]; else print (value[NR / 2] + value[NR / 2 + 1]) / 2 }'
}

# Ratio of two tools' medians in one column, to a number of decimals
ratio() {
    awk -v a="$(median "$1" "$3" "$4")" -v b="$(median "$2" "$3" "$4")" -v places="$5" 'BEGIN { printf "%.*f", places, a / b }'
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
nom_version="$(awk '$0 == "name = \"nom\"" { getline; gsub(/[^0-9.]/, ""); print }' "$root/Cargo.lock")"

echo "parse_speed: commit $commit, $cores cores, running on CPUs $allowed, $runs rounds"
start=$SECONDS
for file in "${files[@]}"; do
    for round in $(seq "$runs"); do
        for tool in "${tools[@]}"; do
            printf 'parse_speed: %s round %d/%d %-14s ' "$file" "$round" "$runs" "$tool"
            run "$tool" "$file"
            read -r wall peak user system <"$work/time"
            printf '%6.2f s wall %6.2f s CPU %8.1f MB\n' "$wall" "$(awk -v u="$user" -v s="$system" 'BEGIN { print u + s }')" "$(awk -v kb="$peak" 'BEGIN { print kb / 1024 }')"
        done
    done
done
load_after="$(cut -d ' ' -f 1-3 /proc/loadavg)"
echo "parse_speed: timing took $((SECONDS - start)) s"

# Write the report
{
    echo "# Liberty parse speed"
    echo
    echo "Generated by \`bench/parse_speed.sh\`, which rewrites this file on every run."
    echo
    echo "Command: \`$command_line\` at commit $commit."
    if [ "$allowed" != "0-$((cores - 1))" ]; then
        echo "The machine has $cores cores; the run was pinned to CPUs $allowed (\`taskset -c $allowed\`)."
    else
        echo "The machine has $cores cores; the run could use all of them."
    fi
    echo "Load average (1, 5, 15 min) was $load_before before the run and $load_after after it."
    echo
    echo "Each tool read each file $runs times, in rounds of imdel, the scanner, OpenSTA and liberty-parser, timed by \`/usr/bin/time\` (wall and CPU time to 0.01 s, peak resident memory). The tables give medians, and the ratios are of wall time and of peak memory. Every tool reads on one thread."
    echo
    echo "imdel parses with a grammar written in nom $nom_version. The scanner is the hand-written byte scanner that the grammar replaced, built from commit $scanner_commit into a second target folder (\`build/scanner-target\`) and timed in the same rounds, so that the two parsers are compared under the same load."
    echo
    echo "- imdel: \`imdel lib show FILE\`"
    echo "- scanner: \`imdel lib show FILE\` of commit $scanner_commit"
    echo "- OpenSTA $sta_version: \`sta -no_init -no_splash -exit\` on a script with \`read_liberty FILE\`"
    echo "- liberty-parser $lp_version on Python $python_version: \`liberty.parser.parse_liberty\` on the file's text"
    echo
    echo "| file | size (MB) | imdel (s) | scanner (s) | OpenSTA (s) | liberty-parser (s) | imdel / OpenSTA | scanner / OpenSTA | imdel / scanner | imdel / liberty-parser |"
    echo "|---|---|---|---|---|---|---|---|---|---|"
    met=yes
    for file in "${files[@]}"; do
        size="$(stat -c %s "$kit/$file")"
        row="| ${file%.lib} | $(awk -v b="$size" 'BEGIN { printf "%.1f", b / 1e6 }')"
        for tool in "${tools[@]}"; do
            row="$row | $(median "$tool" "$file" 1 | awk '{ printf "%.2f", $1 }')"
        done
        imdel_ratio="$(ratio imdel sta "$file" 1 3)"
        awk -v r="$imdel_ratio" -v t="$target" 'BEGIN { exit !(r <= t) }' || met=no
        echo "$row | $imdel_ratio | $(ratio scanner sta "$file" 1 3) | $(ratio imdel scanner "$file" 1 2) | $(ratio imdel liberty-parser "$file" 1 4) |"
    done
    echo
    echo "| file | imdel CPU (s) | scanner CPU (s) | OpenSTA CPU (s) | liberty-parser CPU (s) |"
    echo "|---|---|---|---|---|"
    for file in "${files[@]}"; do
        row="| ${file%.lib}"
        for tool in "${tools[@]}"; do
            row="$row | $(median "$tool" "$file" 3 | awk '{ printf "%.2f", $1 }')"
        done
        echo "$row |"
    done
    echo
    echo "| file | imdel (MB) | scanner (MB) | OpenSTA (MB) | liberty-parser (MB) | imdel / OpenSTA | scanner / OpenSTA |"
    echo "|---|---|---|---|---|---|---|"
    for file in "${files[@]}"; do
        row="| ${file%.lib}"
        for tool in "${tools[@]}"; do
            row="$row | $(median "$tool" "$file" 2 | awk '{ printf "%.0f", $1 / 1024 }')"
        done
        echo "$row | $(ratio imdel sta "$file" 2 2) | $(ratio scanner sta "$file" 2 2) |"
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

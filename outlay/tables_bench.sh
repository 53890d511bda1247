#!/usr/bin/env bash
# Table build benchmark
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${1:-$(nproc)}
report=${2:-doc/runs/tables_bench.txt}

# Build the full grid from a clean table folder
rm -rf build/tables build/runs/tables
timing=$(mktemp)
/usr/bin/time -f "%e %U %S" -o "$timing" make --no-print-directory tables JOBS="$jobs"
read -r wall user kernel < "$timing"
rm -f "$timing"

# Count the tables, points and bytes
tables=$(find build/tables -name '*.tbl' | wc -l)
noise_tables=$(find build/tables -name '*.noise' | wc -l)
points=$(tail -q -n 1 build/tables/*/*.tbl | awk '{sum += $2} END {print sum}')
noise_points=$(tail -q -n 1 build/tables/*/*.noise | awk '{sum += $2} END {print sum}')
bytes=$(du -cb build/tables/*/*.tbl | tail -n 1 | cut -f 1)
noise_bytes=$(du -cb build/tables/*/*.noise | tail -n 1 | cut -f 1)
cpu=$(awk -v user="$user" -v kernel="$kernel" 'BEGIN {printf "%.1f", user + kernel}')

mkdir -p "$(dirname "$report")"
{
    echo "# Written by outlay/tables_bench.sh $jobs on $(date -u +%Y-%m-%d); make tables from a clean table folder"
    echo "machine        $(nproc) processors reported, $jobs make jobs, $(grep -m 1 'model name' /proc/cpuinfo | cut -d : -f 2 | sed 's/^ //')"
    echo "tables         $tables device tables, $noise_tables noise tables"
    echo "points         $points device points, $noise_points noise points"
    echo "size           $(awk -v b="$bytes" 'BEGIN {printf "%.0f MB", b / 1e6}') device tables, $(awk -v b="$noise_bytes" 'BEGIN {printf "%.1f MB", b / 1e6}') noise tables"
    echo "wall           $wall s"
    echo "cpu            $cpu s (user $user s, system $kernel s)"
} | tee "$report"

#!/usr/bin/env bash
# Rust and scipy fits of both targets for 4 to 8 segments, one run after the other on one core
# (doc/studies/fit_comparison.md). Prints the table; each run's output is kept in build/fit/.
set -euo pipefail
cd "$(dirname "$0")/../.."
thera=${THERA:-build/bin/thera}
mkdir -p build/fit
# one core for numpy and HiGHS as well
export OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1

figure() { awk -v name="$1" '$1 == name && $2 == "=" { print $3 }' "$2"; }

echo "| Target | N | Rust error (%) | scipy error (%) | Error ratio | Rust time (s) | scipy time (s) | Time ratio |"
echo "|---|---|---|---|---|---|---|---|"
for target in triangle_to_sine trapezoid; do
    for segments in 4 5 6 7 8; do
        run=build/fit/${target}_n$segments
        "$thera" fit "tests/cases/targets/$target.toml" --segments "$segments" --out "$run.toml" > "$run.rust.txt"
        python3 doc/studies/fit_comparison.py "tests/cases/targets/$target.toml" "$segments" > "$run.scipy.txt"
        awk -v target="$target" -v n="$segments" \
            -v re="$(figure error_pct "$run.rust.txt")" -v se="$(figure error_pct "$run.scipy.txt")" \
            -v rt="$(figure seconds "$run.rust.txt")" -v st="$(figure seconds "$run.scipy.txt")" \
            'BEGIN { ratio = (se > 0) ? sprintf("%.4f", re / se) : "-";
                     printf "| %s | %d | %.7f | %.7f | %s | %.2f | %.2f | %.3f |\n", target, n, re, se, ratio, rt, st, rt / st }'
    done
done

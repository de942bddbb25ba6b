#!/usr/bin/env bash
# Both switch variants over mismatch seeds 1 to 40 on the netlists that signoff extracted: the sign
# bench at tt 27 C and sf -40 C, the route and supply benches at tt 27 C and ff 125 C. Each run
# folder gets figures.txt from thera measure, and each group is summarised with thera summary.
# Usage: doc/studies/switch_variants.sh JOBS
set -euo pipefail

jobs=${1:-4}
root=build/runs/variants
thera=build/bin/thera
seeds=$(seq 1 40)

# bench, process, temperature, parameter set of the resistors and capacitors
cases="sign:tt:27:nom sign:sf:-40:nom route:tt:27:nom route:ff:125:low supply:tt:27:nom supply:ff:125:low"

for variant in feedback mirror; do
  netlist=build/signoff/lbf/netlists/current_switch_$variant.spice
  test -f "$netlist" || { echo "no extracted netlist $netlist: run signoff first" >&2; exit 1; }
done

rm -rf "$root"
for variant in feedback mirror; do
  for case in $cases; do
    IFS=: read -r bench process temp res <<< "$case"
    deck=tb/switch_$bench.sp
    [ "$variant" = mirror ] && deck=build/tb/switch_${bench}_mirror.sp
    netlist=$(realpath build/signoff/lbf/netlists/current_switch_$variant.spice)
    for seed in $seeds; do
      run=$root/$variant/$bench-$process$temp/seed-$seed
      mkdir -p "$run"
      printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$run/.spiceinit"
      sed -e "s|@PDK_ROOT@|$PDK_ROOT|" -e "s|@CELL@|current_switch_$variant|" -e "s|@BENCH@|$bench|" \
          -e "s|@PROCESS@|$process|g" -e "s|@TEMP@|$temp|g" -e "s|@RES@|$res|g" -e "s|@SEED@|$seed|g" \
          -e "s|@NETLIST@|$netlist|" \
          doc/studies/switch_variants_header.sp > "$run/deck.sp"
      tail -n +2 "$deck" >> "$run/deck.sp"
    done
  done
done

# one ngspice a job, one thread each
find "$root" -name deck.sp -printf '%h\n' | sort | xargs -P "$jobs" -I{} sh -c 'cd {} && ngspice -b deck.sp > deck.out 2>&1 || echo "ngspice failed in {}" >&2'

# figures of each run; a run that cannot be read has no figures.txt, and its summary fails
for run in $(find "$root" -name deck.sp -printf '%h\n' | sort); do
  case $run in
    */sign-*) $thera measure sign --dc low=_low "$run" > "$run/figures.txt" || rm -f "$run/figures.txt" ;;
    */route-*) $thera measure route "$run" > "$run/figures.txt" || rm -f "$run/figures.txt" ;;
    */supply-*) $thera measure supply "$run" > "$run/figures.txt" || rm -f "$run/figures.txt" ;;
  esac
done

status=0
for variant in feedback mirror; do
  for case in $cases; do
    IFS=: read -r bench process temp res <<< "$case"
    group=$root/$variant/$bench-$process$temp
    echo "current_switch_$variant, $bench bench, $process $temp C, seeds 1 to 40:"
    case $bench in
      sign) limits=(--max resolution_na=1 --max step_resolution_na=1) ;;
      route) limits=(--max route_error_positive_pct=5 --max route_error_negative_pct=5 --max wrong_sign_na=0.2) ;;
      supply) limits=(--max supply_less_signal_ua=1.3) ;;
    esac
    $thera summary "${limits[@]}" $(for seed in $seeds; do echo "$group/seed-$seed"; done) | sed 's/^/  /' || status=1
  done
done
exit $status

#!/usr/bin/env bash
# Every configuration given runs `signoff run` at once, each in its own build folder.
set -uo pipefail
cd "$(dirname "$0")/.."

[ $# -gt 0 ] || { echo "signoff_all: no configuration given" >&2; exit 1; }
mkdir -p build/logs
start=$SECONDS

# user plus system seconds from the second line of a `times` output
cpu_of() {
  sed -n 2p "$1" | awk '{
    total = 0
    for (field = 1; field <= 2; field++) {
      split($field, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2]
    }
    printf "%.0f", total }'
}

# Each run takes a share of the cores (ladder 6, cheb5 2 and the rest 1 of every 8, rounded down, at
# least 1), so that together they ask for about as many as there are. With -j 8 each, the three runs
# at 582303f put 24 simulations on 8 cores and took 12,344 CPU s, where ladder and integ2 alone had
# taken 6,668 to 7,261 s as two such runs. The ladder's share is one more than the cores left over
# by the others: integ2 ends after about 3 minutes and cheb5 after about 13, and on 5 cores the
# ladder ran alone for the last 16 minutes of 29 at fcb2fd7 with 3 cores idle.
cores=$(nproc)
share() {
  local weight
  case "$1" in
    ladder) weight=6 ;;
    cheb5) weight=2 ;;
    *) weight=1 ;;
  esac
  local count=$(( weight * cores / 8 ))
  [ "$count" -ge 1 ] || count=1
  echo "$count"
}

# each run in a subshell whose own `times` gives that configuration's CPU
pids=()
for config in "$@"; do
  name=$(basename "$config" .toml)
  rm -f "build/logs/$name.times"
  jobs=$(share "$name")
  echo "signoff: $name on $jobs of $cores cores"
  (
    signoff run "$config" -j "$jobs" > "build/logs/$name.log" 2>&1
    run_status=$?
    times > "build/logs/$name.times"
    exit $run_status
  ) &
  pids+=($!)
done

status=0
failed=()
for index in "${!pids[@]}"; do
  if ! wait "${pids[$index]}"; then
    status=1
    failed+=("${@:index+1:1}")
  fi
done
wall=$(( SECONDS - start ))

# each log whole, one configuration after the other
for config in "$@"; do
  echo "== $config"
  cat "build/logs/$(basename "$config" .toml).log"
done

# The second line of `times` holds the user and system time of every child that this shell has
# waited for, ngspice and the other tools included, since signoff waits for its own children.
times > build/logs/times.txt
cpu=$(cpu_of build/logs/times.txt)
echo "signoff: wall $wall s, CPU $cpu s (user and system) for $# sign-off runs side by side" > build/logs/cpu.txt
for config in "$@"; do
  name=$(basename "$config" .toml)
  if [ -s "build/logs/$name.times" ]; then
    echo "signoff: $name CPU $(cpu_of "build/logs/$name.times") s" >> build/logs/cpu.txt
  else
    echo "signoff: $name CPU unknown, its run left no times" >> build/logs/cpu.txt
    status=1
  fi
done
cat build/logs/cpu.txt
[ $status -eq 0 ] || echo "signoff: failed: ${failed[*]}"
exit $status

#!/usr/bin/env bash
# Every configuration given runs `signoff run` at once, each in its own build folder.
set -uo pipefail
cd "$(dirname "$0")/.."

[ $# -gt 0 ] || { echo "signoff_all: no configuration given" >&2; exit 1; }
mkdir -p build/logs
start=$SECONDS

pids=()
for config in "$@"; do
  name=$(basename "$config" .toml)
  signoff run "$config" > "build/logs/$name.log" 2>&1 &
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
cpu=$(sed -n 2p build/logs/times.txt | awk '{
  total = 0
  for (field = 1; field <= 2; field++) {
    split($field, part, "m"); sub("s", "", part[2]); total += part[1] * 60 + part[2]
  }
  printf "%.0f", total }')
echo "signoff: wall $wall s, CPU $cpu s (user and system) for $# sign-off runs side by side" \
  | tee build/logs/cpu.txt
[ $status -eq 0 ] || echo "signoff: failed: ${failed[*]}"
exit $status

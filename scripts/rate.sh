#!/usr/bin/env bash
# CPU seconds per simulated millisecond of the whole-filter transient, one ngspice thread, tt.
# With a base commit, that commit's circuit runs the same bench in a worktree at the same time, and
# the ratio of the two CPU times is printed. With --load, the base commit's bench runs once on every
# core at once, as CI loads the machine, and the mean is the reading that scales CI's CPU budget.
# Run it through `make rate` (BASE=commit, LOAD=1), which sets up the Python that the benches need.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
load=false
if [ "${1:-}" = "--load" ]; then
  load=true
  shift
fi
base=${1:-}
# CI's loaded reading of f2a0911 on the machine that set the CPU budget
BUDGET_RATE=46.7
mkdir -p build/rate
rm -f build/rate/*.cpu

# bash's time counts the user CPU of every process that signoff waits for, ngspice included
timed() {
  local tree=$1 name=$2
  ( cd "$tree"
    TIMEFORMAT=%U
    { time signoff sim signoff/ladder.toml passband --corner tt --out "$root/build/rate/runs/$name" \
        > "$root/build/rate/$name.log" 2>&1; } 2> "$root/build/rate/$name.cpu" )
}

simulated_ms() {
  awk '/^tran /{print $3}' "$1/benches/passband.sp" | sed 's/m$//'
}

rate() {
  local name=$1 tree=$2 cpu
  cpu=$(tail -n 1 "build/rate/$name.cpu")
  grep -q '^passband tt:' "build/rate/$name.log" || { echo "rate: the $name run gave no figures (build/rate/$name.log)" >&2; exit 1; }
  awk -v name="$name" -v cpu="$cpu" -v ms="$(simulated_ms "$tree")" \
    'BEGIN { printf "rate: %s: %.0f CPU s per simulated ms (%.0f s for %g ms, passband at tt)\n", name, cpu / ms, cpu, ms }'
}

if [ -z "$base" ]; then
  $load && { echo "rate: --load needs a base commit" >&2; exit 1; }
  timed "$root" current || true
  rate current "$root"
  exit 0
fi

# the base circuit in its own worktree, built with this tree's Python
tree=build/rate/base
commit=$(git rev-parse --verify "$base^{commit}")
if [ "$(git -C "$tree" rev-parse HEAD 2>/dev/null)" != "$commit" ]; then
  git worktree remove --force "$tree" 2>/dev/null || rm -rf "$tree"
  git worktree prune
  git worktree add --detach "$tree" "$commit" > /dev/null
fi
ln -sfn "$root/.venv" "$tree/.venv"
make -C "$tree" gds logic > build/rate/base_build.log 2>&1 || { echo "rate: the base commit did not build (build/rate/base_build.log)" >&2; exit 1; }

if $load; then
  copies=$(nproc)
  pids=()
  for k in $(seq 1 "$copies"); do
    timed "$tree" "load$k" &
    pids+=($!)
  done
  for pid in "${pids[@]}"; do wait "$pid" || true; done
  for k in $(seq 1 "$copies"); do rate "load$k" "$tree"; done
  for k in $(seq 1 "$copies"); do tail -n 1 "build/rate/load$k.cpu"; done |
    awk -v ms="$(simulated_ms "$tree")" -v copies="$copies" -v commit="${commit:0:7}" -v budget="$BUDGET_RATE" \
      '{ sum += $1 } END { mean = sum / copies / ms
         printf "rate: %s under load, %d copies at once: %.1f CPU s per simulated ms; CI CPU scales by %.3f (%s / %.1f)\n",
           commit, copies, mean, budget / mean, budget, mean }'
  exit 0
fi

# both at once, so that they share the machine's state
timed "$tree" base &
base_pid=$!
timed "$root" current &
current_pid=$!
wait $base_pid || true
wait $current_pid || true

rate base "$tree"
rate current "$root"
old=$(tail -n 1 build/rate/base.cpu)
new=$(tail -n 1 build/rate/current.cpu)
awk -v old="$old" -v new="$new" -v commit="${commit:0:7}" \
  'BEGIN { printf "rate: current against %s, side by side: %.3f of its CPU time\n", commit, new / old }'

#!/usr/bin/env bash
# CPU seconds per simulated millisecond of the whole-filter transient, one ngspice thread, tt.
# With a base commit, that commit's circuit runs the same bench in a worktree at the same time, and
# the ratio of the two CPU times is printed. Run it through `make rate` (BASE=commit), which sets up
# the Python that the bench's post script needs.
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
base=${1:-}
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

rate() {
  local name=$1 tree=$2 cpu simulated_ms
  cpu=$(tail -n 1 "build/rate/$name.cpu")
  grep -q '^passband tt:' "build/rate/$name.log" || { echo "rate: the $name run gave no figures (build/rate/$name.log)" >&2; exit 1; }
  simulated_ms=$(awk '/^tran /{print $3}' "$tree/benches/passband.sp" | sed 's/m$//')
  awk -v name="$name" -v cpu="$cpu" -v ms="$simulated_ms" \
    'BEGIN { printf "rate: %s: %.0f CPU s per simulated ms (%.0f s for %g ms, passband at tt)\n", name, cpu / ms, cpu, ms }'
}

if [ -z "$base" ]; then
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

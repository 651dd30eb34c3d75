#!/usr/bin/env bash
# Install what the benches and tests use, where it is missing.
set -euo pipefail
cd "$(dirname "$0")/.."

apt_install() {
  command -v apt-get >/dev/null || { echo "setup: apt-get is not here to install $*" >&2; exit 1; }
  apt-get update -qq
  apt-get install -y -qq "$@"
}

missing=()
for tool in make ngspice patch rsync yosys iverilog; do
  command -v "$tool" >/dev/null || missing+=("$tool")
done
[ ${#missing[@]} -eq 0 ] || apt_install "${missing[@]}"
command -v python3 >/dev/null || apt_install python3 python3-venv
command -v signoff >/dev/null || { echo "setup: signoff is not installed on this machine" >&2; exit 1; }

# The Python packages of requirements.txt live in .venv, over whichever python3 comes first on PATH
# and with its packages: a distribution's Python refuses pip outside a virtual environment, and
# another interpreter on PATH may lack what the distribution gave its own. pip adds only what is
# missing. The Makefile puts .venv/bin first on PATH.
venv=.venv
if ! "$venv/bin/python3" -c "import numpy, pytest, gdstk, klayout.db" 2>/dev/null; then
  rm -rf "$venv"
  python3 -m venv --system-site-packages "$venv" 2>/dev/null || { rm -rf "$venv"; apt_install python3-venv; python3 -m venv --system-site-packages "$venv"; }
  "$venv/bin/python3" -m pip install -q --no-cache-dir --disable-pip-version-check -r requirements.txt
fi
"$venv/bin/python3" -c "import numpy, pytest, gdstk, klayout.db" || { echo "setup: numpy, pytest, gdstk or klayout is still missing" >&2; exit 1; }

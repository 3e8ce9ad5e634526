#!/usr/bin/env bash
# Make the project's venv (.venv, Python 3.11 or 3.12) and check the EDA tools it drives.
# Works with an empty HOME: pyenv shims are bypassed and pip's cache goes to a temp folder.
set -euo pipefail
cd "$(dirname "$0")/.."

pyenv_roots() {
  # pyenv's root, found from its own executable or a shim on PATH (with an empty HOME, `pyenv root`
  # would name a folder under that HOME instead).
  local name exe
  for name in pyenv python3.12 python3.11; do
    exe=$(command -v "$name" 2>/dev/null) || continue
    exe=$(readlink -f "$exe")
    case "$exe" in
      */libexec/pyenv | */bin/pyenv | */shims/*) dirname "$(dirname "$exe")" ;;
    esac
  done | sort -u
}

find_python() {
  # Real interpreters first: a pyenv shim may exist yet refuse to run without pyenv's HOME set-up.
  local roots=() root candidates=()
  mapfile -t roots < <(pyenv_roots)
  for v in 3.12 3.11; do
    for root in "${roots[@]}"; do candidates+=("$root"/versions/"$v"*/bin/python3); done
    candidates+=("/usr/bin/python$v")
  done
  candidates+=(python3.12 python3.11)
  for py in "${candidates[@]}"; do
    if command -v "$py" >/dev/null 2>&1 && \
       "$py" -c 'import sys; sys.exit(0 if (3, 11) <= sys.version_info[:2] < (3, 13) else 1)' 2>/dev/null; then
      command -v "$py"; return 0
    fi
  done
  return 1
}

need_apt=()
for tool in magic netgen klayout ngspice iverilog yosys openroad sta patch; do
  command -v "$tool" >/dev/null 2>&1 || need_apt+=("$tool")
done
if ((${#need_apt[@]})); then
  # Icarus and GNU patch (CI applies the shared cases' deliberate test bugs) come from Debian here,
  # under their own names; the others are part of the machine image.
  from_debian=()
  for tool in iverilog patch; do
    [[ " ${need_apt[*]} " == *" $tool "* ]] && from_debian+=("$tool")
  done
  if ((${#from_debian[@]})) && command -v apt-get >/dev/null; then
    apt-get update -qq && apt-get install -y -qq "${from_debian[@]}"
  fi
  for tool in "${need_apt[@]}"; do
    command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is not installed" >&2; exit 1; }
  done
fi

if [[ ! -x .venv/bin/python ]]; then
  PY=$(find_python) || { echo "setup: no Python 3.11 or 3.12 found (Hdl21 refuses 3.13)" >&2; exit 1; }
  echo "setup: venv from $PY"
  "$PY" -m venv .venv
fi
export PIP_CACHE_DIR=${PIP_CACHE_DIR:-${TMPDIR:-/tmp}/etchsizer-pip-cache}
.venv/bin/pip install -q --disable-pip-version-check -r requirements.txt
.venv/bin/pip install -q --disable-pip-version-check --no-deps -e .
.venv/bin/python -m etchsizer.sim.models   # trimmed model library, outside the repository
echo "setup: ok"

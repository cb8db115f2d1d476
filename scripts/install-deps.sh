#!/usr/bin/env bash
# Install what the Ustov build and tests use
set -euo pipefail

# Debian packages
# --curves adds matplotlib, which only the datasheet's curves need.
need_apt=()
if [ "${1:-}" = "--curves" ]; then
  /usr/bin/python3 -c "import matplotlib" 2>/dev/null || need_apt+=(python3-matplotlib)
elif [ $# -gt 0 ]; then
  echo "install-deps: unknown option $1 (only --curves)" >&2
  exit 2
fi
/usr/bin/python3 -c "import pytest" 2>/dev/null || need_apt+=(python3-pytest)
/usr/bin/python3 -c "import numpy" 2>/dev/null || need_apt+=(python3-numpy)
command -v make >/dev/null || need_apt+=(make)
[ -x /usr/bin/time ] || need_apt+=(time)
if [ ${#need_apt[@]} -gt 0 ]; then
  echo "install-deps: installing ${need_apt[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${need_apt[@]}"
fi

# Tools of this machine kind that no registry serves
missing=0
for tool in ngspice iverilog vvp magic klayout netgen yosys openroad signoff; do
  if ! command -v "$tool" >/dev/null; then
    echo "install-deps: $tool is not on PATH, and it comes with the machine, not from a registry" >&2
    missing=1
  fi
done
[ -e /usr/local/lib/ngspice/ivlng.so ] || { echo "install-deps: ngspice's ivlng.so is missing" >&2; missing=1; }
[ -d "${PDK_ROOT:-/opt/pdk}/sky130A" ] || { echo "install-deps: sky130A is missing under PDK_ROOT" >&2; missing=1; }
[ -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" ] || { echo "install-deps: FLOW_HOME does not point at the stock OpenROAD flow" >&2; missing=1; }
[ $missing -eq 0 ] || exit 1
echo "install-deps: all present"

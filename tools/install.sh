#!/usr/bin/env bash
# Install what the build needs
set -euo pipefail

missing_apt=()
command -v tclsh >/dev/null || missing_apt+=(tcl)
echo 'package require json::write; package require tcltest' | tclsh >/dev/null 2>&1 || missing_apt+=(tcllib)
command -v make >/dev/null || missing_apt+=(make)
command -v patch >/dev/null || missing_apt+=(patch)
command -v rsync >/dev/null || missing_apt+=(rsync)
if ((${#missing_apt[@]})); then
    echo "install: apt packages ${missing_apt[*]}"
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing_apt[@]}" >/dev/null
fi

python=${PYTHON:-python3}
if ! "$python" -c 'import numpy, pytest' 2>/dev/null; then
    echo "install: numpy and pytest for $python"
    "$python" -m pip install --no-cache-dir -q numpy pytest
fi

# Kit tools come with the machine; say which one is missing
for tool in magic netgen ngspice klayout iverilog vvp yosys signoff; do
    command -v "$tool" >/dev/null || { echo "install: $tool is not on PATH"; exit 1; }
done
test -f "${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/magic/sky130A.magicrc" \
    || { echo "install: no sky130A kit under ${PDK_ROOT:-/opt/pdk}"; exit 1; }
echo "install: all tools present"

#!/usr/bin/env bash
# Everything a fresh machine of the chip kind needs beyond its image.
set -euo pipefail

# TOOLS FROM THE IMAGE
missing=0
for tool in ngspice xschem verilator iverilog yosys signoff make g++; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "setup: $tool is not on PATH; it comes with the chip machine image" >&2
    missing=1
  fi
done
if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$PDK_ROOT/ihp-sg13g2" ]; then
  echo "setup: PDK_ROOT must point at a folder holding ihp-sg13g2" >&2
  missing=1
fi
[ "$missing" = 0 ] || exit 1

# PYTHON PACKAGES
python3 -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest control cocotb

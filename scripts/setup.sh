#!/usr/bin/env bash
# Installs what the benches, tests and plots use. Safe to run again.
set -euo pipefail

missing=()
for tool in make ngspice iverilog vvp yosys; do
    command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
if [ ${#missing[@]} -gt 0 ]; then
    declare -A package=([make]=make [ngspice]=ngspice [iverilog]=iverilog [vvp]=iverilog [yosys]=yosys)
    apt-get update -qq
    for tool in "${missing[@]}"; do
        DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${package[$tool]}"
    done
fi

# The command sign-off and the kit come with the machine and cannot be installed here.
command -v signoff >/dev/null 2>&1 || { echo "setup: signoff is not installed" >&2; exit 1; }
[ -d "${PDK_ROOT:-/nonexistent}/ihp-sg13g2" ] || { echo "setup: PDK_ROOT has no ihp-sg13g2" >&2; exit 1; }
for library in ivlng.so ivlng.vpi; do
    found=$(find /usr/local/lib/ngspice /usr/lib/ngspice /usr/lib/x86_64-linux-gnu/ngspice \
            -name "$library" 2>/dev/null | head -n 1 || true)
    [ -n "$found" ] || { echo "setup: ngspice has no $library for d_cosim" >&2; exit 1; }
done

# The RTL check reads SystemVerilog through the read_slang front end built into Yosys.
yosys -q -p "help read_slang" >/dev/null 2>&1 || { echo "setup: yosys has no read_slang" >&2; exit 1; }

python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore numpy pytest matplotlib

# The pump's layout script draws through KLayout's Python module.
python3 -c "import pya" 2>/dev/null || \
    python3 -m pip install --quiet --no-cache-dir --disable-pip-version-check --root-user-action=ignore klayout

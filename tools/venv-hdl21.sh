#!/usr/bin/env bash
# ---------------------------------------------------------------
# venv-hdl21.sh : Hdl21 venv for the schematic path
# ---------------------------------------------------------------

set -u

root="$(cd "$(dirname "$0")/.." && pwd)"
venv="$root/build/venv-hdl21"
python="${PYTHON:-python3}"
pins=(hdl21==7.0.0 sky130-hdl21==7.0.0)

check='
from importlib.metadata import version
import hdl21, sky130_hdl21
assert version("hdl21") == "7.0.0" and version("sky130-hdl21") == "7.0.0"
'

# already built
if [ -x "$venv/bin/python" ] && "$venv/bin/python" -c "$check" 2>/dev/null; then
    echo "venv-hdl21: build/venv-hdl21 is up to date"
    exit 0
fi

# fresh venv
rm -rf "$venv"
mkdir -p "$root/build"
if "$python" -m venv "$venv" \
    && "$venv/bin/python" -m pip install --quiet "${pins[@]}" \
    && "$venv/bin/python" -c "$check"; then
    echo "venv-hdl21: built build/venv-hdl21"
else
    # Remove the half-built venv, since the tests take a venv that is present
    # as a working one, and exit 0 so the build goes on with the plain path.
    rm -rf "$venv"
    echo "venv-hdl21: could not build build/venv-hdl21, netlists come from the plain path"
fi
exit 0

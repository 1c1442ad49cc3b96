#!/bin/sh
set -e

deck=$1
corner=${2:-tt}
library=${3:-ngspice}
if [ -z "$deck" ]; then
    echo "usage: $0 DECK [CORNER] [LIBRARY], corner tt by default, library ngspice or combined" >&2
    exit 2
fi

root=$(cd "$(dirname "$0")/../.." && pwd)
out=$root/build/drift_attempts
name=$(basename "$deck" .sp)_${library}_$corner
mkdir -p "$out"

# DECK WITH THE CHOSEN LIBRARY
sed "s#^\.lib .*#.lib ${PDK_ROOT:-/opt/pdk}/sky130A/libs.tech/$library/sky130.lib.spice $corner#" \
    "$deck" > "$out/$name.sp"

# RUN FROM THE CHECKOUT ROOT
# ngspice then reads the root .spiceinit, as the block testbenches do.
cd "$root"
ngspice -b "$out/$name.sp" > "$out/$name.log" 2>&1
echo "library = $library"
echo "corner = $corner"
grep -E '^[a-z0-9_]+ = ' "$out/$name.log"

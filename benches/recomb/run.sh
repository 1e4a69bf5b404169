#!/usr/bin/env bash
# Recombination testbenches in Icarus
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/recomb}
mkdir -p "$work"
cd "$work"

# Compile both benches
echo "recomb: compiling in $work"
iverilog -g2012 -Wall -Wno-timescale -o recomb_tb.vvp "$root/rtl/recomb.sv" "$root/benches/recomb/recomb_tb.sv"
iverilog -g2012 -Wall -Wno-timescale -o recomb_reset_tb.vvp "$root/rtl/recomb.sv" "$root/benches/recomb/recomb_reset_tb.sv"

# Run the vectors, then the reset test
status=0
vvp -n recomb_tb.vvp +vectors="$root/tests/cases/recomb/vectors.txt" > recomb_tb.log || status=1
grep -v '\$finish called' recomb_tb.log || true
vvp -n recomb_reset_tb.vvp > recomb_reset_tb.log || status=1
grep -v '\$finish called' recomb_reset_tb.log || true

# Fail on a missing figure
for figure in "failures:recomb_tb.log" "x_outputs:recomb_reset_tb.log"; do
    if ! grep -Eq "^${figure%%:*} = [0-9]+$" "${figure#*:}"; then
        echo "recomb: no ${figure%%:*} line in ${figure#*:}" >&2
        status=1
    fi
done
exit $status

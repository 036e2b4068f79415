#!/usr/bin/env bash
# ==============================================================================
# seq_bench.sh -- sequencer against its reference model, Icarus
# ==============================================================================
set -euo pipefail

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    folder=$SIGNOFF_DIR
else
    folder=$(mktemp -d)
    trap 'rm -rf "$folder"' EXIT
fi
log=$folder/seq_bench.log

# Compile and run
# Mismatches leave the exit status alone, so that signoff judges the
# failures figure rather than a crashed bench.
iverilog -g2012 -Wall -s dewrx_seq_tb -o "$folder/seq_bench.vvp" \
    rtl/dewrx_seq.sv verif/dewrx_seq_ref.sv verif/dewrx_seq_tb.sv

status=0
vvp -n "$folder/seq_bench.vvp" "$@" > "$log" || status=$?
cat "$log"

# Figures
for figure in failures checked; do
    if ! grep -Eq "^$figure = [0-9]+$" "$log"; then
        echo "seq_bench.sh: no $figure figure in $log" >&2
        status=1
    fi
done
exit $status

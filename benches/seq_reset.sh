#!/usr/bin/env bash
# ==============================================================================
# seq_reset.sh -- sequencer outputs after reset, Icarus
# ==============================================================================
set -euo pipefail

if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    folder=$SIGNOFF_DIR
else
    folder=$(mktemp -d)
    trap 'rm -rf "$folder"' EXIT
fi
log=$folder/seq_reset.log

# Compile and run
iverilog -g2012 -Wall -s dewrx_seq_reset_tb -o "$folder/seq_reset.vvp" \
    rtl/dewrx_seq.sv verif/dewrx_seq_reset_tb.sv

status=0
vvp -n "$folder/seq_reset.vvp" "$@" > "$log" || status=$?
cat "$log"

# Figure
if ! grep -Eq "^unknown = [0-9]+$" "$log"; then
    echo "seq_reset.sh: no unknown figure in $log" >&2
    status=1
fi
exit $status

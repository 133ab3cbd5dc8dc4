#!/bin/sh
# Macro model against the transistors at one corner. The drawn blocks are characterised first, the model reads the
# stored word of read_word with those parameters, and the same word is read on the transistors.
set -eu
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
root=$(pwd)
run_dir=${SIGNOFF_DIR:-$root/build/model_match}
mkdir -p "$run_dir"
cd "$run_dir"

. "$root/benches/lib/ngspice_bench.sh"

# KIT CELLS
# The read path drives precharge, ReadSyn and the word lines through kit cells and loads DOUT with one.
kit_netlist=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
awk '$1 == ".subckt" && $2 ~ /^sky130_fd_sc_hd__(buf_2|inv_1|nor2_1)$/ {keep = 1}
    keep {print}
    keep && $1 == ".ends" {keep = 0}' "$kit_netlist" > kit_cells.spice
if [ "$(grep -c '^\.subckt' kit_cells.spice)" -ne 3 ]; then
    echo "kit cells buf_2, inv_1 and nor2_1 not all found in $kit_netlist" >&2
    exit 1
fi

# UNSELECTED COLUMNS
# Both decks carry the other fifteen columns as fixed capacitors and select pairs, taken from the extracted column.
python3 "$root/benches/model_match.py" check-load "$SIGNOFF_NETLIST" "$root/benches/read_word.sp" \
    "$root/benches/model_match_blocks.sp"

# BLOCK PARAMETERS
compose "model match blocks" "$root/benches/model_match_blocks.sp" "$run_dir/kit_cells.spice" > blocks.sp
simulate blocks
python3 "$root/benches/model_match.py" fit blocks.log --temp "$SIGNOFF_TEMP" > parameters.txt
cat parameters.txt

# TRANSISTOR READ
compose "model match read" "$root/benches/read_word.sp" "$run_dir/kit_cells.spice" > read.sp
simulate read

# MODEL READ
iverilog -g2012 -I "$root/model" -o model.vvp "$root/rtl/read_sequencer.sv" "$root/model/diet_sense_model.sv" \
    "$root/benches/model_match_tb.sv"
# shellcheck disable=SC2046
vvp -n model.vvp +vdd="$SIGNOFF_VDD" +temp="$SIGNOFF_TEMP" $(sed -n 's/^\([a-z_]*\) = \(.*\)$/+\1=\2/p' parameters.txt) \
    > model.log 2>&1 || { cat model.log; echo "the model run failed" >&2; exit 1; }

python3 "$root/benches/model_match.py" compare read.log model.log

#!/usr/bin/env bash
set -euo pipefail

: "${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
model=model/blorx_rx_model.sv
# The model bench runs once with the parameters of each corner, because wake-up and recovery
# are slowest away from tt.
corners=(tt ss_cold ss_hot ff_hot)
params_files=("${corners[@]/#/model/blorx_rx_}")
params_files=("${params_files[@]/%/.params}")
cells=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

for file in rtl/blorx_seq.sv "$model" "${params_files[@]}" tb/blorx_seq_model_tb.sv tb/blorx_seq_reset_tb.sv \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"; do
    if [[ ! -f $file ]]; then
        echo "sequencer: missing $file" >&2
        exit 1
    fi
done

mkdir -p "$SIGNOFF_DIR"
kit_cells=(-l "$cells/sg13g2_stdcell.v" -l "$cells/sg13g2_udp.v")

# COMPILE
# Icarus prints a 'sorry' line for each ifnone path of the kit's specify blocks, so its output goes to a log.
compile() {
    local name=$1
    shift
    if ! iverilog -g2012 -Wall -o "$SIGNOFF_DIR/$name.vvp" "$@" "${kit_cells[@]}" > "$SIGNOFF_DIR/$name.compile.log" 2>&1; then
        grep -v 'sorry: ifnone' "$SIGNOFF_DIR/$name.compile.log" >&2 || true
        echo "sequencer: $name does not compile" >&2
        exit 1
    fi
}

compile model_bench rtl/blorx_seq.sv "$model" tb/blorx_seq_model_tb.sv
compile reset_test rtl/blorx_seq.sv tb/blorx_seq_reset_tb.sv

# RUN
# The figure is read from the last line that carries it, and only from a run that finished.
run() {
    local name=$1 log=$SIGNOFF_DIR/$2.log figure=$3 value
    shift 3
    if ! vvp -n "$SIGNOFF_DIR/$name.vvp" "$@" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        echo "sequencer: $name failed" >&2
        exit 1
    fi
    grep '^FAIL' "$log" | head -n 20 || true
    if ! grep -q '\$finish called' "$log"; then
        echo "sequencer: $name did not reach its end" >&2
        exit 1
    fi
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$log" | tail -n 1)
    if [[ -z $value ]]; then
        echo "sequencer: no $figure in $log" >&2
        exit 1
    fi
    echo "$figure = $value"
}

total=0
for corner in "${corners[@]}"; do
    figure=$(run model_bench "model_bench_$corner" failures "+params=model/blorx_rx_$corner.params" +noise=0 +seed=1)
    echo "$figure" | grep '^FAIL' | sed "s/^/$corner: /" || true
    echo "$corner: $(grep -E '^(settled IF|checks = )' "$SIGNOFF_DIR/model_bench_$corner.log" | tr '\n' ' ')"
    total=$((total + $(echo "$figure" | sed -n 's/^failures = //p')))
done
echo "failures = $total"
run reset_test reset_test unknown_outputs
grep -E 'scenarios, ' "$SIGNOFF_DIR/reset_test.log"

#!/usr/bin/env bash
# Sequencer logic bench

set -euo pipefail

cd "$(dirname "$0")/.."

OUT=build/logic
PERIODS_NS=(87.0 118.0)
IDLE_LEVELS=(1 0)
SOURCES=(rtl/sequencer.sv model/clkgen_model.sv)
FIGURE='^[[:space:]]*[A-Za-z_][A-Za-z0-9_.]*[[:space:]]*=[[:space:]]*[-+0-9.]'

mkdir -p "$OUT"

# Compile one bench, passing the compiler warnings on to stderr
compile() {
    local name=$1
    shift
    echo "logic: compiling $name"
    if ! iverilog -g2012 -Wall -o "$OUT/$name.vvp" "$@" 2> "$OUT/$name.compile.log"; then
        cat "$OUT/$name.compile.log" >&2
        echo "logic: $name did not compile" >&2
        exit 1
    fi
    if [ -s "$OUT/$name.compile.log" ]; then
        if grep -q 'benches/sequencer_' "$OUT/$name.compile.log"; then
            echo "logic: compiler warnings for $name, some in the logic benches" >&2
        else
            echo "logic: compiler warnings for $name, none in the logic benches" >&2
        fi
        cat "$OUT/$name.compile.log" >&2
    fi
}

# Run one bench and read its figure; progress lines go to stdout, figures stay in the log
run() {
    local name=$1
    local figure=$2
    local value

    echo "logic: running $name"
    if ! vvp -n "$OUT/$name.vvp" > "$OUT/$name.log" 2>&1; then
        grep -v -E "$FIGURE" "$OUT/$name.log" || true
        echo "logic: $name ended with an error, see $OUT/$name.log" >&2
        exit 1
    fi
    grep -v -E "$FIGURE" "$OUT/$name.log" | grep -v '\$finish called' || true
    value=$(sed -n "s/^$figure = \([0-9][0-9]*\)\$/\1/p" "$OUT/$name.log")
    if [ "$(printf '%s\n' "$value" | grep -c '^[0-9][0-9]*$')" -ne 1 ]; then
        echo "logic: $name printed no single $figure line, see $OUT/$name.log" >&2
        exit 1
    fi
    RESULT=$value
}

# Bench at each clock period and idle level of the ring
failures=0
for period in "${PERIODS_NS[@]}"; do
    for idle in "${IDLE_LEVELS[@]}"; do
        name="sequencer_tb_${period%.*}ns_idle$idle"
        compile "$name" -s sequencer_tb \
            -P "sequencer_tb.PERIOD_NS=$period" -P "sequencer_tb.CLOCK_IDLE=$idle" \
            benches/sequencer_tb.sv "${SOURCES[@]}"
        run "$name" failures
        echo "logic: $RESULT failures at a $period ns period with clk idle at $idle"
        failures=$((failures + RESULT))
    done
done

# Reset test
compile sequencer_reset_tb -s sequencer_reset_tb benches/sequencer_reset_tb.sv rtl/sequencer.sv
run sequencer_reset_tb unknown_outputs
unknown_outputs=$RESULT

echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"

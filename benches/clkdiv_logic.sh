#!/bin/sh
set -eu

SEEDS="1 2 3 4"
PERIODS=25000
FIGURES="periods mode_changes resets near_edge_changes checked_phases checked_samples failures unknowns"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR"
else
  work=$(mktemp -d)
  trap 'rm -rf "$work"' EXIT
fi

# BUILD
iverilog -g2012 -o "$work/clkdiv_tb.vvp" rtl/clkdiv.sv benches/clkdiv_tb.sv

# RUNS
for seed in $SEEDS; do
  log="$work/clkdiv_tb.seed$seed.log"
  if ! vvp -n "$work/clkdiv_tb.vvp" "+seed=$seed" "+periods=$PERIODS" >"$log" 2>&1; then
    cat "$log" >&2
    echo "simulation failed with seed $seed" >&2
    exit 1
  fi
  grep -E '^(failure|unknown) at ' "$log" | sed "s/^/seed $seed: /" || true
done

# SUMS
# Every figure must appear exactly once in every run's log, and none is printed until all
# have been read.
sums=""
for name in $FIGURES; do
  total=0
  for seed in $SEEDS; do
    log="$work/clkdiv_tb.seed$seed.log"
    value=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
    case "$value" in
      ''|*[!0-9]*)
        echo "figure $name missing or garbled in the run with seed $seed" >&2
        exit 1
        ;;
    esac
    total=$((total + value))
  done
  sums="$sums$name = $total
"
done
printf '%s' "$sums"

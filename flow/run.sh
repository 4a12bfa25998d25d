#!/bin/sh
set -eu

root=$(pwd)
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export WORK_HOME="${SIGNOFF_DIR:-$root/build/flow}"
export NUM_CORES=2
config="$root/flow/clkdiv/config.mk"
results="$WORK_HOME/results/ihp-sg13g2/clkdiv/base"
logs="$WORK_HOME/logs/ihp-sg13g2/clkdiv/base"
mkdir -p "$WORK_HOME"

# TRACKS AND ROUTING LAYERS
cat > "$WORK_HOME/make_tracks.tcl" <<'TCL'
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28
make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0
TCL
cat > "$WORK_HOME/fastroute.tcl" <<'TCL'
set_global_routing_layer_adjustment Metal2-Metal5 0.3
set_routing_layers -signal Metal2-Metal5
TCL

# FLOW
make -C "$FLOW_HOME" DESIGN_CONFIG="$config" clean_all >/dev/null
make -C "$FLOW_HOME" DESIGN_CONFIG="$config" > "$WORK_HOME/flow.log" 2>&1 || {
  tail -n 30 "$WORK_HOME/flow.log" >&2
  echo "flow failed, see $WORK_HOME/flow.log" >&2
  exit 1
}

# ROUTE VIOLATIONS
violations=$(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
print(int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
PY
)
echo "route_violations = $violations"

# TIMING AT EACH CORNER
# One corner's Liberty a session, so no clock latency mixes the corners.
cat > "$WORK_HOME/corner_timing.tcl" <<'TCL'
read_liberty $env(LIBERTY)
read_db $env(RESULTS)/6_final.odb
read_sdc $env(RESULTS)/6_final.sdc

# Without the flow's SPEF the routed database is extracted here.
if {[file exists $env(RESULTS)/6_final.spef]} {
  read_spef $env(RESULTS)/6_final.spef
} else {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $env(FLOW_HOME)/platforms/ihp-sg13g2/rcx_patterns.rules
  write_spef $env(WORK_HOME)/routed_$env(CORNER).spef
  read_spef $env(WORK_HOME)/routed_$env(CORNER).spef
}

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
foreach {check flag} {setup -max hold -min} {
  set slack [sta::worst_slack $flag]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no $check slack: $slack"
  }
  puts [format "%s_slack_%s_ns = %.4f" $check $env(CORNER) $slack]
}
TCL
for corner in slow fast; do
  case $corner in
    slow) liberty=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log="$WORK_HOME/timing_$corner.log"
  CORNER=$corner RESULTS="$results" \
    LIBERTY="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$liberty" \
    openroad -no_init -no_splash -threads 1 -exit "$WORK_HOME/corner_timing.tcl" > "$log" 2>&1 \
    || { cat "$log" >&2; exit 1; }
  lines=$(grep -E "^(setup|hold)_slack_${corner}_ns = -?[0-9.]+$" "$log")
  test "$(echo "$lines" | wc -l)" -eq 2 || { cat "$log" >&2; exit 1; }
  echo "$lines"
done

#!/usr/bin/env bash
# braidmon_counter through ORFS, then timed on its own at each Liberty corner
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:?SIGNOFF_DIR is not set}
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
design=braidmon_counter
platform=ihp-sg13g2
orfs=$work/orfs
results=$orfs/results/$platform/$design/base
reports=$orfs/reports/$platform/$design/base
logs=$orfs/logs/$platform/$design/base
liberty=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Stock flow up to its final report, which writes 6_final.odb and the extracted SPEF.
# The GDS merge is left out because nothing here reads it. ORFS makes some .sdc files as
# side effects of other steps and fails under a -j inherited from an outer make, so the
# jobserver flags are dropped.
rm -rf "$orfs"
mkdir -p "$orfs" "$work/timing"
if ! env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$orfs" NUM_CORES=1 \
        "$logs/6_report.log" > "$work/flow.log" 2>&1; then
    tail -n 20 "$work/flow.log" >&2
    echo "flow: ORFS stopped, see $work/flow.log" >&2
    exit 1
fi

# Timing of the routed block
cat > "$work/timing/timing.tcl" <<'EOF'
set out $::env(TIMING_OUT)
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_RESULTS)/6_final.odb
read_spef $::env(TIMING_RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(TIMING_SDC)
check_setup -verbose -unconstrained_endpoints > $out/$::env(TIMING_CORNER)_checks.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $out/$::env(TIMING_CORNER)_checks.rpt
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -format end -digits 4 \
    > $out/$::env(TIMING_CORNER)_setup.rpt
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -format end -digits 4 \
    > $out/$::env(TIMING_CORNER)_hold.rpt
report_checks -path_delay min_max -digits 4 > $out/$::env(TIMING_CORNER)_paths.rpt
EOF
for corner in slow fast; do
    case $corner in
        slow) file=sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) file=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    TIMING_CORNER=$corner TIMING_LIBERTY=$liberty/$file TIMING_RESULTS=$results \
        TIMING_SDC=$root/flow/braidmon_counter.sdc TIMING_OUT=$work/timing \
        openroad -exit -no_init -no_splash -threads 1 "$work/timing/timing.tcl" \
        > "$work/timing/$corner.log" 2>&1 || {
        tail -n 20 "$work/timing/$corner.log" >&2
        echo "flow: timing at $corner stopped, see $work/timing/$corner.log" >&2
        exit 1
    }
done

echo "flow run: ORFS at $FLOW_HOME, OpenROAD $(openroad -version 2>&1 | head -n 1 | xargs)," \
     "$(yosys -V | cut -d' ' -f1-2), platform $platform, design $design"
python3 -m braidmon.flow --timing "$work/timing" --route-metrics "$logs/5_2_route.json" \
    --route-report "$reports/5_route_drc.rpt"

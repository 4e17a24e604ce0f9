#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# flow.sh    decimator through the OpenROAD flow, then sign-off timing
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/decimator/base
reports=$work/reports/sky130hd/decimator/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Fresh work area
# Stale results would let make skip a step and the figures describe an old
# layout, so the work area is emptied first.
rm -rf "$work"
mkdir -p "$work"

# Flow
# Under a parallel make (CI runs the configurations with make -j) the
# inherited job server let ORFS run its steps out of order, and it stopped
# with no rule for 2_1_floorplan.sdc. Its make runs serially on a clean
# environment.
env -u MAKEFLAGS -u MFLAGS -u MAKELEVEL \
make -j1 --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1 || {
        tail -n 40 "$work/flow.log" >&2
        echo "flow failed, see $work/flow.log" >&2
        exit 1
    }

# Timing script
cat > "$work/sta.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db      $::env(FINAL_ODB)
read_sdc     $::env(SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(FINAL_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
TCL

# Sign-off timing, one corner at a time
for corner in slow fast; do
    case $corner in
        slow) lib=$liberty/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast) lib=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    CORNER_LIB=$lib \
    FINAL_ODB=$results/6_final.odb \
    FINAL_SPEF=$results/6_final.spef \
    SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$work/sta.tcl" > "$work/sta_$corner.rpt" 2>&1 || {
            tail -n 20 "$work/sta_$corner.rpt" >&2
            echo "timing at the $corner corner failed" >&2
            exit 1
        }
done

# Figures
python3 "$root/flow/flow_figures.py" \
    --drc "$reports/5_route_drc.rpt" \
    --slow "$work/sta_slow.rpt" \
    --fast "$work/sta_fast.rpt"

#!/usr/bin/env bash
# ==============================================================================
# run_flow.sh : sequencer RTL to routed GDS, DRC and corner slacks
# ==============================================================================
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}

for name in FLOW_HOME PDK_ROOT; do
    if [ -z "${!name:-}" ]; then
        echo "run_flow.sh: $name is not set" >&2
        exit 2
    fi
done

design=ihp-sg13g2/conquad_seq/base
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

# Start clean, so that no report of an earlier run is read.
mkdir -p "$work"
work=$(cd "$work" && pwd)
for folder in logs objects reports results; do
    rm -rf "${work:?}/$folder/$design"
done

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then export TERM=xterm; fi

# ------------------------------------------------------------------------------
# Stock flow
# ------------------------------------------------------------------------------
# Run from the work folder so that every product lands there.
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
     WORK_HOME="$work" finish

logs=$work/logs/$design
reports=$work/reports/$design
results=$work/results/$design

# ------------------------------------------------------------------------------
# DRC of the routed GDS
# ------------------------------------------------------------------------------
# The platform's deck with its density rules off. Those rules hold the
# global density and 800 um windows of a whole chip, which a 100 um block
# can't show alone, and are judged on the chip after its fill.
klayout -zz -rd in_gds="$results/6_final.gds" \
        -rd report_file="$reports/6_drc_nodensity.lyrdb" \
        -rd densityRules=false \
        -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" \
        2>&1 | tee "$logs/6_drc_nodensity.log"

# The kit's own deck, with antenna rules and without density. It also holds
# the via enclosures that the detailed router can't read from the LEF and
# the platform's deck lacks. It exits 1 when it finds errors, which
# figures.py counts, so a run fails here only when either table did not
# finish.
mkdir -p "$reports/6_drc_kit"
"${PYTHON_EXE:-python3}" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
    --path="$results/6_final.gds" --topcell=conquad_seq \
    --run_dir="$reports/6_drc_kit" --mp=1 --density_thr=1 \
    --no_density --antenna > "$logs/6_drc_kit.log" 2>&1 || status=$?
finished=$(grep -c -e 'Completed running Antenna checks' \
                   -e 'Completed running Sg13g2_maximal checks' "$logs/6_drc_kit.log" || true)
if [ "${status:-0}" -gt 1 ] || [ "$finished" -ne 2 ] \
   || [ ! -s "$reports/6_drc_kit/6_final_conquad_seq_full.lyrdb" ]; then
    tail -n 20 "$logs/6_drc_kit.log" >&2
    echo "run_flow.sh: the kit's DRC did not finish" >&2
    exit 1
fi

# ------------------------------------------------------------------------------
# Routed slacks, one corner at a time
# ------------------------------------------------------------------------------
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    SLACK_LIB=$lib RESULTS_DIR=$results \
        openroad -no_init -exit "$root/flow/corner_slacks.tcl" \
        2>&1 | tee "$reports/6_slack_$corner.rpt"
done

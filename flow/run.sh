#!/bin/sh
# =============================================================================
# flow/run.sh
# Sequencer through the stock OpenROAD flow, timed per corner
# =============================================================================

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$out"
out=$(cd "$out" && pwd)

FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
PYTHON=${PYTHON:-python3}
TMPDIR=/tmp
export FLOW_HOME PDK_ROOT TMPDIR

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make yosys openroad klayout timeout "$PYTHON"; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
test -f "$FLOW_HOME/Makefile" || fail "no ORFS Makefile in $FLOW_HOME"

# A make above this script must not hand its flags or variables to ORFS.
unset MAKEFLAGS MFLAGS MAKELEVEL

orfs() {
    timeout 600 make --no-print-directory -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$out" NUM_CORES=2 "$@"
}

orfs_value() {
    orfs -s "print-$1" | sed -n "s|^$1: ||p"
}

# -----------------------------------------------------------------------------
# Flow
# -----------------------------------------------------------------------------

rm -rf "$out/logs" "$out/objects" "$out/reports" "$out/results" "$out/sta"
mkdir -p "$out/sta"

orfs finish > "$out/flow.log" 2>&1 ||
    { tail -n 30 "$out/flow.log" >&2; fail "ORFS failed or timed out, see $out/flow.log"; }

results=$(orfs_value RESULTS_DIR)
reports=$(orfs_value REPORTS_DIR)
logs=$(orfs_value LOG_DIR)
test -n "$results" && test -n "$reports" && test -n "$logs" || fail "ORFS folders unknown"

# -----------------------------------------------------------------------------
# Timing at each corner
# -----------------------------------------------------------------------------

cat > "$out/sta/corner.tcl" << 'EOF'
if {[catch {
    read_db $env(SEQ_ODB)
    foreach library $env(SEQ_LIBERTY) { read_liberty $library }
    read_sdc $env(SEQ_SDC)
    set_propagated_clock [all_clocks]
    read_spef $env(SEQ_SPEF)

    puts "corner $env(SEQ_CORNER)"
    report_parasitic_annotation

    # OpenSTA counts an output pin with no net as an unannotated driver.
    set floating 0
    foreach instance [get_cells *] {
        foreach pin [get_pins -of_objects $instance -filter "direction == output"] {
            if {[get_nets -quiet -of_objects $pin] in {"" NULL}} { incr floating }
        }
    }
    puts "floating drivers $floating"

    check_setup -verbose
    puts "check_setup done"
    report_worst_slack -max -digits 4
    report_worst_slack -min -digits 4
    write_sdc $env(SEQ_HELD_SDC)

    # Fill, decap and tap cells drive no signal and are not counted.
    set block [ord::get_db_block]
    set dbu   [$block getDbUnitsPerMicron]
    set cells 0
    set area  0.0
    foreach instance [$block getInsts] {
        set master [$instance getMaster]
        set drives 0
        foreach mterm [$master getMTerms] {
            if {[$mterm getIoType] eq "OUTPUT" && [$mterm getSigType] in {SIGNAL CLOCK}} { set drives 1 }
        }
        if {!$drives} continue
        incr cells
        set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
    set die [$block getDieArea]
    puts [format "logic cells %d area %.3f um^2" $cells $area]
    puts [format "die %.3f x %.3f um" [expr {double([$die dx]) / $dbu}] [expr {double([$die dy]) / $dbu}]]

    report_checks -path_delay min_max -group_path_count 5 -format full_clock_expanded -digits 4
    report_check_types -max_slew -max_capacitance -max_fanout -violators
} message]} {
    puts stderr "sta: $message"
    exit 1
}
EOF

for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    liberty=$(orfs_value "${upper}_LIB_FILES")
    test -n "$liberty" || fail "no Liberty for the $corner corner"
    SEQ_CORNER=$corner SEQ_LIBERTY=$liberty SEQ_ODB=$results/6_final.odb \
    SEQ_SPEF=$results/6_final.spef SEQ_SDC=$root/flow/dowchop_seq.sdc \
    SEQ_HELD_SDC=$out/sta/$corner.sdc \
        timeout 120 openroad -threads 2 -no_init -exit "$out/sta/corner.tcl" \
        > "$out/sta/$corner.log" 2>&1 ||
        { tail -n 20 "$out/sta/$corner.log" >&2; fail "timing at the $corner corner failed"; }
done

# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

cd "$root"
"$PYTHON" -m dowchop.flow_report \
    --route-log "$logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
    --corner slow "$out/sta/slow.log" "$out/sta/slow.sdc" \
    --corner fast "$out/sta/fast.log" "$out/sta/fast.sdc"

#!/bin/sh
# logic_flow: rtl/sar_logic.sv through the kit's stock OpenROAD flow at 140 MHz, then sign-off timing.
#
# Runs ORFS (platform ihp-sg13g2, corners slow and fast) to a routed 6_final.odb in a work folder
# under $SIGNOFF_DIR or build/, with clk_cmp balanced after the tree (flow/post_cts.tcl). Then it
# times slow and fast in separate OpenROAD sessions on 6_final.odb with its SPEF, takes the power
# at typical from the logic bench's conversions (a VCD), and prints name = number figures. Any tool
# failure, missing report or unread figure exits non-zero.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/logic_flow}" && cd "${SIGNOFF_DIR:-$root/build/logic_flow}" && pwd)/orfs
: "${FLOW_HOME:?FLOW_HOME is not set}"
signoff_bin=$(command -v signoff) || { echo "signoff is not on PATH (its clock_arrival helpers are needed)" >&2; exit 1; }
clock_arrival=$(dirname "$(dirname "$(readlink -f "$signoff_bin")")")/sdc.tcl
[ -f "$clock_arrival" ] || { echo "missing $clock_arrival" >&2; exit 1; }
for tool in make openroad yosys iverilog vvp; do
  command -v $tool > /dev/null || { echo "$tool is not on PATH" >&2; exit 1; }
done

rm -rf "$work"
mkdir -p "$work/tmp"
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/sar_logic/base
logs=$work/logs/ihp-sg13g2/sar_logic/base
export SAR_FLOW="$root/flow" SAR_SDC="$root/flow/sar_logic.sdc" SAR_CLOCK_ARRIVAL="$clock_arrival"
export SAR_RESULTS="$results"

# Stock flow, one core: signoff counts this bench as one job (make check runs -j $(nproc)); with two
# it used 1.07 cores on average
start=$(date +%s)
# yosys's reused ABC process hangs in the abc pass when TERM is unset or dumb (its readline prompt;
# CI runs with an empty environment); vt100 served
if ! TERM=vt100 TMPDIR="$work/tmp" make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "the stock flow failed (log: $work/flow.log)" >&2
  exit 1
fi
for f in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$f" ] || { echo "missing $results/$f" >&2; exit 1; }
done
grep "clk_cmp" "$logs/4_1_cts.log" || { echo "no clk_cmp balance in the CTS log" >&2; exit 1; }

# Workload: the logic bench's 1000 random conversions as a VCD
iverilog -g2012 -o "$work/tb.vvp" -s tb_sar_logic "$root/rtl/sar_logic.sv" "$root/rtl/sar_cosim.sv" \
  "$root/tests/logic/tb_sar_logic.sv"
(cd "$work" && vvp -n tb.vvp +vcd="$work/workload.vcd") > "$work/workload.log" 2>&1 || {
  cat "$work/workload.log" >&2; echo "the workload run failed" >&2; exit 1; }
grep -q "^vcd_conversions = 1000" "$work/workload.log" || { echo "the workload did not run" >&2; exit 1; }

# Sign-off sessions: slow, fast, power at typical
for corner in slow fast; do
  case $corner in
    slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  SAR_CORNER=$corner SAR_LIB=$lib openroad -exit -no_init -no_splash "$root/flow/timing.tcl" \
    > "$work/timing_$corner.log" 2>&1 || { tail -30 "$work/timing_$corner.log" >&2; echo "timing at $corner failed" >&2; exit 1; }
  if grep -q "^\[ERROR\|^Error" "$work/timing_$corner.log"; then
    grep "^\[ERROR\|^Error" "$work/timing_$corner.log" >&2; exit 1
  fi
done
SAR_LIB=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib SAR_VCD="$work/workload.vcd" \
  openroad -exit -no_init -no_splash "$root/flow/power.tcl" > "$work/power.log" 2>&1 || {
  tail -30 "$work/power.log" >&2; echo "power failed" >&2; exit 1; }

# Figures
python3 "$root/flow/flow_figures.py" "$work"
echo "run_time_min = $(awk -v s="$start" -v e="$(date +%s)" 'BEGIN { printf "%.1f", (e - s) / 60 }')"

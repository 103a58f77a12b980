#!/usr/bin/env bash
# Sequencer bench and reset test in Icarus: benches/rtl/run.sh [--netlist FILE]
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)"
bench_dir="$root/benches/rtl"
kit_verilog="${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
run_dir="$(realpath -m "${SIGNOFF_DIR:-$root/build/rtl}")"

fail() {
  echo "rtl: $*" >&2
  exit 1
}

# Options
design="$root/rtl/eg_seq.sv"
netlist=""
while [ $# -gt 0 ]; do
  case "$1" in
    --netlist)
      [ $# -ge 2 ] || fail "--netlist needs a file"
      netlist="$(realpath -m "$2")"
      shift 2
      ;;
    *)
      fail "unknown option $1 (usage: benches/rtl/run.sh [--netlist FILE])"
      ;;
  esac
done

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || fail "$tool not found"
done
for model in sg13g2_udp.v sg13g2_stdcell.v; do
  [ -f "$kit_verilog/$model" ] || fail "kit model $kit_verilog/$model not found"
done

mkdir -p "$run_dir"
cd "$run_dir"
for stem in eg_seq_tb eg_seq_reset_tb; do
  rm -f "$stem.vvp" "$stem.compile.log" "$stem.log" "$stem.stderr.log"
done
rm -f gated_clock.svh

# Gated clock probe
# The bench watches the clock gate's GCLK pin. In a netlist we look the gate up
# by its cell, since the flow may rename or escape the instance.
probe=()
if [ -n "$netlist" ]; then
  [ -f "$netlist" ] || fail "netlist $netlist not found"
  grep -Eq '^[[:space:]]*module[[:space:]]+eg_seq[[:space:]]*\(' "$netlist" \
    || fail "netlist $netlist has no module eg_seq"
  mapfile -t gates < <(grep -Eo 'sg13g2_lgcp_1[[:space:]]+(\\[^[:space:]]+|[A-Za-z_][A-Za-z0-9_$]*)' "$netlist" \
                       | awk '{ print $2 }')
  [ "${#gates[@]}" -eq 1 ] || fail "netlist $netlist holds ${#gates[@]} sg13g2_lgcp_1 instances, not one"
  # an escaped name ends at white space
  printf '`define GATED_CLOCK dut.%s .GCLK\n' "${gates[0]}" > gated_clock.svh
  probe=(gated_clock.svh)
  design="$netlist"
  echo "rtl: gate netlist $netlist, clock gate ${gates[0]}" >&2
fi

# Compile and run
# The kit models need no define. Icarus leaves their specify blocks and timing
# checks out unless -gspecify is given, and still drives the delayed_ nets of the
# timing checks from their pins. It prints a "sorry" for each ifnone path, which
# is harmless and stays in the compile log.
simulate() {
  local name="$1"
  local sources=("${probe[@]}" "$bench_dir/$name.sv" "$design" \
                 "$kit_verilog/sg13g2_udp.v" "$kit_verilog/sg13g2_stdcell.v")

  if ! iverilog -g2012 -gno-specify -o "$name.vvp" "${sources[@]}" > "$name.compile.log" 2>&1; then
    grep -v 'sorry: ifnone' "$name.compile.log" | tail -n 20 >&2
    fail "$name.sv does not compile (see $run_dir/$name.compile.log)"
  fi
  if ! vvp -n "$name.vvp" > "$name.log" 2> "$name.stderr.log"; then
    tail -n 20 "$name.log" "$name.stderr.log" >&2
    fail "$name.sv failed in vvp (see $run_dir/$name.log)"
  fi
}

# Figures
# Every line that a simulation prints is a figure "name = number" or a failure
# report "fail: ...". Anything else means the bench did not run as written.
# Figures are kept as TAG.NAME, with the tag bench or reset.
declare -A figures
number='^(-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?|nan)$'

read_figures() {
  local tag="$1" name="$2" line key value
  shift 2
  while IFS= read -r line || [ -n "$line" ]; do
    if [[ "$line" == fail:* ]]; then
      echo "$tag $line" >&2
    elif [[ "$line" =~ ^([a-z_]+)\ =\ (.*)$ ]]; then
      key="${BASH_REMATCH[1]}"
      value="${BASH_REMATCH[2]}"
      [[ "$value" =~ $number ]] || fail "$name.log: cannot read the figure in '$line'"
      [ -z "${figures[$tag.$key]+set}" ] || fail "$name.log: $key printed twice"
      figures[$tag.$key]="$value"
    else
      fail "$name.log: cannot read the line '$line'"
    fi
  done < "$name.log"
  for key in "$@"; do
    [ -n "${figures[$tag.$key]+set}" ] || fail "$name.log: figure $key is missing"
  done
}

# Counts are checked before anything is printed, so that a bad one stops the run
declare -A counts
take_counts() {
  local key
  for key in "$@"; do
    [[ "${figures[$key]}" =~ ^[0-9]+$ ]] || fail "$key is ${figures[$key]}, not a count"
    counts[$key]="${figures[$key]}"
  done
}

simulate eg_seq_tb
simulate eg_seq_reset_tb

read_figures bench eg_seq_tb failures cases checks ready_rises fall_checks clock_stop_edges clock_restarts
read_figures reset eg_seq_reset_tb reset_unknowns failures samples wake_wait_periods powerup_wait_periods

take_counts bench.failures bench.cases bench.checks bench.ready_rises bench.fall_checks \
            bench.clock_stop_edges bench.clock_restarts \
            reset.failures reset.reset_unknowns reset.samples

# The reset test's failures (a READY that does not wait after GOOD) are failures
# of the sequencer too, so they add to the bench's.
echo "failures = $((counts[bench.failures] + counts[reset.failures]))"
echo "bench_failures = ${counts[bench.failures]}"
echo "reset_failures = ${counts[reset.failures]}"
echo "cases = ${counts[bench.cases]}"
echo "checks = ${counts[bench.checks]}"
echo "ready_rises = ${counts[bench.ready_rises]}"
echo "fall_checks = ${counts[bench.fall_checks]}"
echo "clock_stop_edges = ${counts[bench.clock_stop_edges]}"
echo "clock_restarts = ${counts[bench.clock_restarts]}"
echo "reset_unknowns = ${counts[reset.reset_unknowns]}"
echo "reset_samples = ${counts[reset.samples]}"
echo "wake_wait_periods = ${figures[reset.wake_wait_periods]}"
echo "powerup_wait_periods = ${figures[reset.powerup_wait_periods]}"

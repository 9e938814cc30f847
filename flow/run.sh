#!/usr/bin/env bash
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
out=$(realpath -m "${1:-build/flow}")

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad python3 /usr/bin/time; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool" >&2; exit 1; }
done
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner_lib in sky130_fd_sc_hd__ss_100C_1v60.lib sky130_fd_sc_hd__ff_n40C_1v95.lib; do
  [ -f "$lib/$corner_lib" ] || { echo "missing Liberty: $lib/$corner_lib" >&2; exit 1; }
done

# The folder is emptied first: only one made by this script is removed.
if [ -e "$out" ]; then
  [ -f "$out/flow.folder" ] || [ -z "$(ls -A "$out")" ] || { echo "$out exists and is no flow folder" >&2; exit 1; }
  rm -rf "$out"
fi
mkdir -p "$out/src"
touch "$out/flow.folder"

# run-time copies, and the hashes of the sources they came from
python3 flow/report.py --hashes > "$out/sources.pending"
cp rtl/pomelo_seq.sv flow/constraint.sdc flow/sta.tcl "$out/src/"
sed -e "s|@OUT@|$out|g" -e "s|@LIB@|$lib|g" flow/config.mk.in > "$out/src/config.mk"

# stock flow, timed
status=0
/usr/bin/time -f 'wall_s = %e
user_s = %U
system_s = %S' -o "$out/runtime.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$out/src/config.mk" WORK_HOME="$out" finish > "$out/flow.log" 2>&1 || status=$?
if [ "$status" -ne 0 ]; then
  tail -n 30 "$out/flow.log" >&2
  echo "flow failed (exit $status), log in $out/flow.log" >&2
  exit 1
fi

# timing, one corner per OpenROAD run
results=$out/results/sky130hd/pomelo_seq/base
for corner in slow fast; do
  case $corner in
    slow) corner_lib=$lib/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
    fast) corner_lib=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
  esac
  STA_CORNER=$corner STA_LIB=$corner_lib STA_RESULTS=$results \
    openroad -no_init -no_splash -exit "$out/src/sta.tcl" > "$out/sta_$corner.rpt" 2>&1 || {
      tail -n 20 "$out/sta_$corner.rpt" >&2; echo "timing at $corner failed" >&2; exit 1; }
done

# The hashes are put in place last, so a folder of a failed run never passes for a finished one.
mv "$out/sources.pending" "$out/sources.sha256"
cat "$out/runtime.txt"

# DIGIT engine stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
cores=${NUM_CORES:-4}

# Yosys's ABC hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# run the flow step by step
echo "flow: ihp-sg13g2 on $cores threads, work folder $work"
total=$SECONDS
for step in synth floorplan place cts route finish; do
  echo "flow: $step"
  start=$SECONDS
  if ! make -C "$work" -f "$FLOW_HOME/Makefile" \
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" FLOW_VARIANT=base \
      NUM_CORES="$cores" "$step" > "$work/$step.log" 2>&1; then
    tail -n 40 "$work/$step.log" >&2
    echo "flow: $step failed, log in $work/$step.log" >&2
    exit 1
  fi
  echo "flow: $step done in $((SECONDS - start)) s"
done
echo "flow: done in $((SECONDS - total)) s"

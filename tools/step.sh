#!/usr/bin/env bash
set -uo pipefail

if [ $# -lt 2 ]; then
  echo "usage: tools/step.sh output command [argument ...]" >&2
  exit 2
fi
output=$1
shift
tool=$(basename "$1")
name=$(basename "$output")
name=${name%.*}
log=build/log/$tool/$name.log

# RUN
mkdir -p "$(dirname "$log")"
rm -f "$output" "$output.failed"
printf '%-9s %s\n' "$tool" "$name"

# Magic waits at its prompt when its script fails, which would hang the build with the
# output in the log, so no tool reads the terminal.
"$@" > "$log" 2>&1 < /dev/null
status=$?
if [ $status -eq 0 ] && [ ! -s "$output" ]; then
  echo "step.sh: $tool exited 0 but wrote no $output" >> "$log"
  status=1
fi

# FAILURE
# A failed output is moved aside, so that the next make runs the step again. xschem
# prints nothing with -q and names a missing symbol only in the netlist it writes.
if [ $status -ne 0 ]; then
  lines=$(wc -l < "$log")
  if [ "$lines" -gt 200 ]; then
    echo "--- last 200 of $lines lines of $log" >&2
  else
    echo "--- $log" >&2
  fi
  tail -n 200 "$log" >&2
  echo "--- $tool $name failed with status $status; the whole log is $log" >&2
  if [ -e "$output" ]; then
    mv -f "$output" "$output.failed"
    echo "--- its output is kept as $output.failed" >&2
  fi
  exit 1
fi

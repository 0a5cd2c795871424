#!/bin/sh
# usage: rtl/simulate.sh BENCH.vvp FIGURE
# Runs one Icarus bench and prints its log. A failed or timed-out run, or a log without
# exactly one "FIGURE = N" line, exits non-zero. The figure itself is judged by signoff.
set -u
bench=$1
figure=$2
log=${bench%.vvp}.log

timeout 300 vvp -n "$bench" > "$log"
status=$?
cat "$log"

if [ "$status" -ne 0 ]; then
  echo "$bench: vvp exited with status $status" >&2
  exit 1
fi
if [ "$(grep -Ec "^$figure = [0-9]+\$" "$log")" -ne 1 ]; then
  echo "$bench: the log does not hold exactly one line \"$figure = N\"" >&2
  exit 1
fi

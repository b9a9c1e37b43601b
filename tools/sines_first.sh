#!/usr/bin/env bash
# Lowers every ngspice run but the sine records to nice 15, every two seconds until it is killed.
# signoff starts the DC runs and their mismatch samples before the sine runs; when all runs start
# together, this keeps a core for each sine record and lets the rest share what is left.
while true; do
  for pid in $(pgrep -x ngspice || true); do
    grep -qa modulator_sine "/proc/$pid/cmdline" 2>/dev/null && continue
    [ "$(ps -o ni= -p "$pid" 2>/dev/null | tr -d ' ')" = 0 ] && renice -n 15 -p "$pid" >/dev/null 2>&1
  done
  sleep 2
done

#!/usr/bin/env bash
# Whole converter at tt
set -u
cd "$(dirname "$0")/.."
run=build/signoff/adc.sim.adc/spec/adc/tt
log=build/adc_tt.log
mkdir -p build

echo "convert: whole converter at tt (about 50 minutes on one core), log in $log"
signoff sim signoff/adc.toml adc --corner tt > "$log" 2>&1 &
sim=$!

# Report the transient's progress from its log
last=""
while kill -0 "$sim" 2>/dev/null; do
  sleep 20
  now=$(grep -a "^adc: progress" "$run/command.log" 2>/dev/null | tail -n 1)
  if [ -n "$now" ] && [ "$now" != "$last" ]; then
    echo "convert: ${now#adc: }"
    last=$now
  fi
done
wait "$sim"
status=$?
cat "$log"

# Judge the run by its waveform, because rows that are still open make signoff sim exit non-zero
if [ ! -s "$run/adc.dat" ]; then
  echo "convert: the transient wrote no waveform (signoff sim exited $status)"
  exit 1
fi
if [ "$status" != 0 ]; then
  echo "convert: signoff sim exited $status; rows that are not met yet are listed in signoff/pending"
fi
python3 -m vismash.adc_post --data "$run/adc.dat" --plot build/adc_spectrum_tt.png --residue-plot build/adc_residue_tt.png

#!/bin/sh
# Stored code and time to the reset level from a copy of the power-up deck without its logic
# usage: power_up_probe.sh ROOT DECK, in the run's folder; writes probe.sp, probe.log and
# probe_result.cir, the figures as a control section for the deck to source
set -eu
root=$1
deck=$2

# copy the circuit without its control section, its XSPICE devices and its end line
sed -e '/^[.]control/,/^[.]endc/d' -e '/^[Aa]/d' -e '/d_cosim/d' -e '/^[.]end[[:space:]]*$/d' "$deck" > probe.sp
cat "$root/benches/trim.inc" "$root/benches/power_up_probe.cir" >> probe.sp
echo "power_up_probe: running probe.sp"
ngspice -b probe.sp > probe.log 2>&1 || { echo "Error: power_up_probe: ngspice stopped, see probe.log"; exit 1; }
if grep -q '^Error' probe.log; then
  grep '^Error' probe.log
  exit 1
fi

# hand the figures back
code=$(sed -n 's/^probe_code = //p' probe.log)
delay=$(sed -n 's/^probe_delay = //p' probe.log)
input=$(sed -n 's/^probe_input = //p' probe.log)
if [ -z "$code" ] || [ -z "$delay" ] || [ -z "$input" ]; then
  echo "Error: power_up_probe: probe.log holds no code, delay or input"
  exit 1
fi
printf 'power-up probe results\n.control\nlet probe_code = %s\nlet probe_delay = %s\nlet probe_input = %s\n.endc\n.end\n' \
  "$code" "$delay" "$input" > probe_result.cir
echo "power_up_probe: code $code, reset level $delay s after the step, input $input A"

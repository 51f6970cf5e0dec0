#!/bin/sh
# Deck with a live state's node voltages as nodesets
# usage: live_deck.sh DECK NODES OUT, NODES as ngspice's wrnodev writes it
set -eu
deck=$1
nodes=$2
out=$3

# copy the circuit without its control section and end line
sed -e '/^[.]control/,/^[.]endc/d' -e '/^[.]end[[:space:]]*$/d' "$deck" > "$out"

# turn each initial condition into a nodeset
sed -n -e 's/^[.]ic/.nodeset/p' "$nodes" >> "$out"
echo .end >> "$out"
echo "live_deck: wrote $out with $(grep -c '^[.]nodeset' "$out") nodesets"

#!/usr/bin/env bash
# run_deck.sh DIR DECK: one ngspice run (one thread: the deck folder's .spiceinit) of DIR/DECK; the
# log DIR/DECK.log ends with the exit code ("rc N") and the wall time ("wall N s"). The job of
# scripts/sim.sh and scripts/pool.sh.
dir=${1:?dir}; deck=${2:?deck}
cd "$dir" || exit 1
s=$(date +%s.%N)
ngspice -b "$deck" > "$deck.log" 2>&1
echo "rc $?" >> "$deck.log"
e=$(date +%s.%N)
awk -v s="$s" -v e="$e" 'BEGIN { printf "wall %.1f s\n", e - s }' >> "$deck.log"

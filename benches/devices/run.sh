#!/bin/sh
# usage: benches/devices/run.sh deck.spice... (from the top of the tree)
set -eu

: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"
mkdir -p build/devices

for deck in "$@"; do
    name=$(basename "$deck")
    sed -e "s|@PDK_ROOT@|$PDK_ROOT|" -e "s|@ROOT@|$PWD|" "$deck" > "build/devices/$name"
    (cd build/devices && ngspice -b "$name")
done

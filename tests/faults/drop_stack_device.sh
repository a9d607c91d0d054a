#!/bin/sh
# Deliberate test bug: removes XN13, the reset pull-down under XN12, from the
# netlist copy of sg13g2_dfrbp_1, so net2 can no longer be pulled low.
set -e
copy=build/netlists/sg13g2_dfrbp_1.sp
grep -q '^XN13 ' "$copy"
sed -i '/^XN13 /d' "$copy"

#!/bin/sh
# Deliberate test bug: doubles the channel length of XP16, the pull-up of Q, in
# the netlist copy of sg13g2_dfrbp_1, then characterises its CLK arcs again and
# rewrites the sample library, so its CLK to Q rise tables come out too slow.
set -e
copy=build/netlists/sg13g2_dfrbp_1.sp
grep -q '^XP16 .* l=130.00n ' "$copy"
sed -i '/^XP16 /s/ l=130.00n / l=260.00n /' "$copy"
options="--corners slow_1p08V_125C --jobs 1"
PYTHONPATH=src python3 -m cutoff_leakage_audit --cells sg13g2_dfrbp_1 $options timing --related CLK
PYTHONPATH=src python3 -m cutoff_leakage_audit --cells sg13g2_dfrbp_1,sg13g2_dlhq_1 $options liberty --sample

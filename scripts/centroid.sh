#!/usr/bin/env bash
# centroid.sh VARIANT [FAULT]: scripts/centroid.py (common centroid and P/N interleave of the hold
# cap units, nets from the layout's connectivity) on the layout GDS; results in
# build/<v>/signoff/centroid.txt (or build/<v>/faults/<FAULT>/signoff/).
source "$(dirname "$0")/common.sh"
V=${1:?usage: centroid.sh VARIANT [FAULT]}
klayout_check "$V" "${2:-none}" centroid "COMMON CENTROID"

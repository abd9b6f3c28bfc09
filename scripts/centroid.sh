#!/usr/bin/env bash
# centroid.sh VARIANT [LAYOUT_DIR]: scripts/centroid.py (common centroid and P/N interleave of the hold
# cap units, nets from the layout's connectivity) on the layout GDS; results in
# build/<v>/signoff/centroid.txt (or LAYOUT_DIR/../signoff/).
source "$(dirname "$0")/common.sh"
V=${1:?usage: centroid.sh VARIANT [LAYOUT_DIR]}
klayout_check "$V" "${2:-}" centroid "COMMON CENTROID"

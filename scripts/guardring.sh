#!/usr/bin/env bash
# guardring.sh VARIANT [LAYOUT_DIR]: scripts/guardring.py on the layout GDS; results in
# build/<v>/signoff/guardring.txt (or LAYOUT_DIR/../signoff/).
source "$(dirname "$0")/common.sh"
V=${1:?usage: guardring.sh VARIANT [LAYOUT_DIR]}
klayout_check "$V" "${2:-}" guardring "GUARD RING"

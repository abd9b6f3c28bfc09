#!/usr/bin/env bash
# guardring.sh VARIANT [FAULT]: scripts/guardring.py on the layout GDS; results in
# build/<v>/signoff/guardring.txt (or build/<v>/faults/<FAULT>/signoff/).
source "$(dirname "$0")/common.sh"
V=${1:?usage: guardring.sh VARIANT [FAULT]}
klayout_check "$V" "${2:-none}" guardring "GUARD RING"

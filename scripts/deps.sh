#!/usr/bin/env bash
# deps.sh: install what the project uses that a machine of the chip kind lacks (Debian packages),
# once. Everything else (ngspice, Magic, KLayout, the kit, Tcl) is on the machine already.
#   gnuplot (gnuplot-nox): the datasheet's plots (tcl/plot.tcl)
#   rsvg-convert (librsvg2-bin): the schematic's picture, xschem's SVG to PNG (scripts/xschem.sh)
set -u
need=()
command -v gnuplot >/dev/null || need+=(gnuplot-nox)
command -v rsvg-convert >/dev/null || need+=(librsvg2-bin)
[ ${#need[@]} = 0 ] && exit 0
if ! command -v apt-get >/dev/null; then
  echo "deps: missing ${need[*]} and no apt-get to install them"; exit 1
fi
sudo=""
[ "$(id -u)" = 0 ] || sudo="sudo"
echo "deps: installing ${need[*]} (Debian)"
$sudo apt-get update -qq >/dev/null || { echo "deps: apt-get update failed"; exit 1; }
DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq "${need[@]}" >/dev/null \
  || { echo "deps: apt-get install ${need[*]} failed"; exit 1; }
command -v gnuplot >/dev/null || { echo "deps: gnuplot still missing"; exit 1; }
command -v rsvg-convert >/dev/null || { echo "deps: rsvg-convert still missing"; exit 1; }
echo "deps: installed ${need[*]}"

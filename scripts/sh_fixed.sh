#!/bin/bash
# sh_fixed.sh [NETLIST]: benches/own/sh_fixed.sp at seven conditions on sh's netlist (default the extracted
# build/extracted/sh.spice), one run folder each under build/sh_fixed; prints a line a condition
set -u
root=$(cd "$(dirname "$0")/.." && pwd)
net=${1:-$root/build/extracted/sh.spice}
kit=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice
[ -f "$net" ] || { echo "sh_fixed: $net is missing (signoff extract signoff/readpath.toml sh)" >&2; exit 1; }
# name mos res/cap temp vdd vbl1
conds="ff125_018 ff bcs 125 3.6 0.18
ffm40_018 ff bcs -40 3.6 0.18
ss125_030 ss wcs 125 3.0 0.30
ssm40_030 ss wcs -40 3.0 0.30
tt27_025 tt typ 27 3.3 0.25
tt27_040 tt typ 27 3.3 0.40
tt27_0382 tt typ 27 3.3 0.382"
run() {
  local n=$1 mos=$2 rc=$3 t=$4 v=$5 vbl=$6 d=$root/build/sh_fixed/$1
  mkdir -p "$d" && cp "$kit/.spiceinit" "$d/"
  { echo "* sh_fixed $n"
    echo ".lib $kit/models/cornerMOShv.lib mos_$mos"
    echo ".lib $kit/models/cornerRES.lib res_$rc"
    echo ".lib $kit/models/cornerCAP.lib cap_$rc"
    echo ".include $net"
    echo ".temp $t"
    tail -n +3 "$root/benches/own/sh_fixed.sp" | sed "s/^\.param vdd=3.3 vbl1=0.3/.param vdd=$v vbl1=$vbl/"
  } > "$d/run.sp"
  (cd "$d" && PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1) || { echo "sh_fixed: $n: ngspice failed" >&2; return 1; }
  local h i b
  h=$(sed -n 's/^hold_mv = \([-0-9.e+]*\)$/\1/p' "$d/run.log"); i=$(sed -n 's/^island_mv = \([-0-9.e+]*\)$/\1/p' "$d/run.log")
  b=$(sed -n 's/^bp_mv = \([-0-9.e+]*\)$/\1/p' "$d/run.log")
  [ -n "$h" ] && [ -n "$i" ] && [ -n "$b" ] || { echo "sh_fixed: $n: no figures in run.log" >&2; return 1; }
  echo "$n mos_$mos ${t}C ${v}V vbl1=$vbl hold_mv=$h island_mv=$i bp_mv=$b"
}
fail=0; pids=()
while read -r line; do run $line > "$root/build/sh_fixed.$(echo $line | cut -d' ' -f1).out" & pids+=($!); done <<< "$conds"
for p in "${pids[@]}"; do wait $p || fail=1; done
while read -r line; do cat "$root/build/sh_fixed.$(echo $line | cut -d' ' -f1).out"; done <<< "$conds"
rm -f "$root"/build/sh_fixed.*.out
exit $fail

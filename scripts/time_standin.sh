#!/usr/bin/env bash
# time_standin.sh: the CI time of the column bench's stand-in, and of what the project runs already
# (issue 9, review D4; architecture section 10). Rerunnable; writes only under build/standin/ (and a
# temporary clone for `project`, removed at the end).
#
#   scripts/time_standin.sh standin   the stand-in (benches/own/column_standin.sp, written by
#                                     scripts/column_standin.py) in pairs, two ngspice runs at once
#                                     pinned to cores 0,1 (CI's two workers on two cores):
#                                       tt_a + tt_b             tt, 100 ps maximum step (twice)
#                                       slow_hot + fast_cold    100 ps
#                                       tt_50p + tt_200p        tt, 50 ps and 200 ps maximum step
#                                       tt_pu50 + tt_pd2        levers: 50 ns power-up (reference tau
#                                                               6 ns), reads back to back (2 ns power-down)
#                                       tt_1n + tt_explicit     lever 1 ns maximum step; the 112
#                                                               unselected cells explicit (cost of not lumping)
#                                       tt_clk_analog + tt_clk_digital   a 500 MHz clock as an analog
#                                                               source, and in the event domain (XSPICE)
#                                       tt_clk_analog_1n + tt_clk_digital_1n   the same at 1 ns
#                                       tt_lever_200p + tt_lever_1n      levers together: 50 ns power-up,
#                                                               2 ns power-down, 200 ps or 1 ns maximum step
#                                       slow_hot_lever_1n + fast_cold_lever_1n   the same at 1 ns
#                                     -> build/standin/summary.md
#   scripts/time_standin.sh rcs       the stand-in with the extracted read source (--source rcs, RD1 at
#                                     PD + 150 ns; build/extracted/rcs.spice from `signoff extract
#                                     signoff/readpath.toml rcs`), in pairs on cores 0,1 as above:
#                                       rcs_tt_a + rcs_tt_b              tt, 1 ns maximum step (twice)
#                                       rcs_slow_hot + rcs_fast_cold     1 ns, TRIM code 16
#                                       rcs_tt_2n + rcs_tt_5n            tt, 2 ns and 5 ns maximum step
#                                       rcs_slow_hot_trim + rcs_fast_cold_trim   1 ns, each corner's own
#                                                               trim code (21, 10: the ratio bench's trim)
#                                     -> build/standin/rcs.md, with every figure of the 1 ns, 2 ns and
#                                        5 ns runs at tt side by side
#   scripts/time_standin.sh project   `make pytest`, `make rules`, `make signoff-primitives` and
#                                     `make signoff-readpath` of a clean clone of HEAD, one after another,
#                                     each pinned to cores 0,1 (setup `make venv osdi gds` untimed)
#                                     -> build/standin/project.md
#   scripts/time_standin.sh all       both
#
# TAG=rep2 writes under build/standin/rep2/ instead (a repeat of the same set).
# Each run: wall seconds and user + system CPU seconds from /usr/bin/time. CORES=0,1 by default; the
# cores are pinned, not reserved: other work on the machine may share them (the load average before
# each pair is recorded).
set -euo pipefail
cd "$(dirname "$0")/.."
ROOT=$PWD
export PDK=ihp-sg13g2
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
CORES="${CORES:-0,1}"
OUT=build/standin${TAG:+/$TAG}
mkdir -p "$OUT"
commit=$(git rev-parse --short HEAD)
what="${1:-standin}"

# one stand-in run in build/standin/NAME: the kit's .spiceinit, the MTJ's OSDI, the generated deck
standin_run() {
  local name=$1; shift
  local dir=$OUT/$name
  rm -rf "$dir"; mkdir -p "$dir"
  cp "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$dir/.spiceinit"
  echo "osdi '$ROOT/build/osdi/mtj.osdi'" >> "$dir/.spiceinit"
  python3 scripts/column_standin.py "$@" --out "$dir/deck.sp" > /dev/null
  echo "python3 scripts/column_standin.py $* --out $dir/deck.sp" > "$dir/command.txt"
  (cd "$dir" && taskset -c "$CORES" /usr/bin/time -f "%e %U %S" -o time.txt ngspice -b deck.sp > run.log 2>&1) \
    || echo "time_standin: $name failed (see $dir/run.log)" >&2
}

# two runs at once, as CI's two workers would run them
pair() {
  local a=$1 b=$2
  echo "$(date -u +%FT%TZ) load $(cut -d' ' -f1-3 /proc/loadavg)" > "$OUT/$a.load"
  cp "$OUT/$a.load" "$OUT/$b.load"
  standin_run "$a" "${A[@]}" &
  standin_run "$b" "${B[@]}" &
  wait
}

figure() { grep -m1 -E "^$2 = " "$OUT/$1/run.log" | awk '{print $3}'; }

standin() {
  [[ -f build/osdi/mtj.osdi ]] || make -s osdi   # a shared tree: use the OSDI that is there
  A=(--corner tt);                      B=(--corner tt);                       pair tt_a tt_b
  A=(--corner slow_hot);                B=(--corner fast_cold);                pair slow_hot fast_cold
  A=(--corner tt --step 50p);           B=(--corner tt --step 0.2n);           pair tt_50p tt_200p
  A=(--corner tt --powerup 50 --tref 6n); B=(--corner tt --powerdown 2);       pair tt_pu50 tt_pd2
  A=(--corner tt --step 1n);            B=(--corner tt --unselected explicit); pair tt_1n tt_explicit
  A=(--corner tt --clock analog);       B=(--corner tt --clock digital);       pair tt_clk_analog tt_clk_digital
  A=(--corner tt --clock analog --step 1n); B=(--corner tt --clock digital --step 1n); pair tt_clk_analog_1n tt_clk_digital_1n
  L=(--powerup 50 --tref 6n --powerdown 2)
  A=(--corner tt --step 0.2n "${L[@]}"); B=(--corner tt --step 1n "${L[@]}");  pair tt_lever_200p tt_lever_1n
  A=(--corner slow_hot --step 1n "${L[@]}"); B=(--corner fast_cold --step 1n "${L[@]}"); pair slow_hot_lever_1n fast_cold_lever_1n
  {
    echo "# column stand-in, CI time (${TAG:+TAG=$TAG }scripts/time_standin.sh standin)"
    echo
    echo "HEAD $commit$(git status --porcelain -- benches/own/column_standin.sp scripts/column_standin.py scripts/time_standin.sh | grep -q . && echo ' + the stand-in files uncommitted'); $(nproc) cores, runs pinned to $CORES (not reserved); ngspice $(ngspice --version 2>/dev/null | grep -m1 -oE 'ngspice-[0-9]+')"
    echo
    echo "| run | simulated ns | wall s | user s | sys s | tranpoints | read_errors | state_flips | peak_cell_ua | worst_margin_mv | i2_settle_pct | load before |"
    echo "|---|---|---|---|---|---|---|---|---|---|---|---|"
    for r in tt_a tt_b slow_hot fast_cold tt_50p tt_200p tt_pu50 tt_pd2 tt_1n tt_explicit \
             tt_clk_analog tt_clk_digital tt_clk_analog_1n tt_clk_digital_1n tt_lever_200p tt_lever_1n slow_hot_lever_1n fast_cold_lever_1n; do
      read -r wall user sys < "$OUT/$r/time.txt" || true
      tstop=$(grep -m1 -oE '^tran [^ ]+ [^ ]+' "$OUT/$r/deck.sp" | awk '{print $3}')
      echo "| $r | $tstop | $wall | $user | $sys | $(figure $r tranpoints) | $(figure $r read_errors) | $(figure $r state_flips) | $(figure $r peak_cell_ua) | $(figure $r worst_margin_mv) | $(figure $r i2_settle_pct) | $(cut -d' ' -f3- "$OUT/$r.load") |"
    done
    echo
    echo "Commands: $OUT/RUN/command.txt; logs $OUT/RUN/run.log."
  } > "$OUT/summary.md"
  cat "$OUT/summary.md"
}

rcs() {
  [[ -f build/osdi/mtj.osdi ]] || make -s osdi
  [[ -f build/extracted/rcs.spice ]] || { echo "time_standin: no build/extracted/rcs.spice (signoff extract signoff/readpath.toml rcs)" >&2; exit 1; }
  A=(--source rcs --corner tt --step 1n);        B=(--source rcs --corner tt --step 1n);        pair rcs_tt_a rcs_tt_b
  A=(--source rcs --corner slow_hot --step 1n);  B=(--source rcs --corner fast_cold --step 1n); pair rcs_slow_hot rcs_fast_cold
  A=(--source rcs --corner tt --step 2n);        B=(--source rcs --corner tt --step 5n);        pair rcs_tt_2n rcs_tt_5n
  A=(--source rcs --corner slow_hot --step 1n --trim 21); B=(--source rcs --corner fast_cold --step 1n --trim 10)
  pair rcs_slow_hot_trim rcs_fast_cold_trim
  {
    echo "# column stand-in with the extracted rcs, CI time (${TAG:+TAG=$TAG }scripts/time_standin.sh rcs)"
    echo
    echo "HEAD $commit$(git status --porcelain -- benches/own/ scripts/column_standin.py scripts/time_standin.sh | grep -q . && echo ' + the stand-in files uncommitted'); $(nproc) cores, runs pinned to $CORES (not reserved); ngspice $(ngspice --version 2>/dev/null | grep -m1 -oE 'ngspice-[0-9]+'); rcs $(grep -ciE '^x.*sg13_hv_[np]mos' build/extracted/rcs.spice) MOS"
    echo
    echo "| run | simulated ns | wall s | user s | sys s | tranpoints | read_errors | state_flips | peak_cell_ua | worst_margin_mv | hold_error_mv | beta_min | beta_max | errors in log | load before |"
    echo "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    for r in rcs_tt_a rcs_tt_b rcs_slow_hot rcs_fast_cold rcs_tt_2n rcs_tt_5n rcs_slow_hot_trim rcs_fast_cold_trim; do
      read -r wall user sys < "$OUT/$r/time.txt" || true
      tstop=$(grep -m1 -oE '^tran [^ ]+ [^ ]+' "$OUT/$r/deck.sp" | awk '{print $3}')
      echo "| $r | $tstop | $wall | $user | $sys | $(figure $r tranpoints) | $(figure $r read_errors) | $(figure $r state_flips) | $(figure $r peak_cell_ua) | $(figure $r worst_margin_mv) | $(figure $r hold_error_mv) | $(figure $r beta_min) | $(figure $r beta_max) | $(grep -ciE '^error' "$OUT/$r/run.log") | $(cut -d' ' -f3- "$OUT/$r.load") |"
    done
    echo
    echo "Every figure at tt, 1 ns (rcs_tt_a) against 2 ns and 5 ns:"
    echo
    echo "| figure | 1 ns | 2 ns | 5 ns |"
    echo "|---|---|---|---|"
    grep -E '^[a-z0-9_]+ = ' "$OUT/rcs_tt_a/run.log" | awk '{print $1}' | while read -r name; do
      echo "| $name | $(figure rcs_tt_a "$name") | $(figure rcs_tt_2n "$name") | $(figure rcs_tt_5n "$name") |"
    done
    echo
    echo "Commands: $OUT/RUN/command.txt; logs $OUT/RUN/run.log."
  } > "$OUT/rcs.md"
  cat "$OUT/rcs.md"
}

project() {
  local tmp
  tmp=$(mktemp -d /var/tmp/kulref-ci-XXXXXX)
  trap 'rm -rf "$tmp"' EXIT
  git clone -q "$ROOT" "$tmp/kulref"
  (cd "$tmp/kulref" && make -s venv osdi gds > "$tmp/setup.log" 2>&1)
  {
    echo "# the project's own CI steps, clean clone of HEAD $commit (scripts/time_standin.sh project)"
    echo
    echo "$(nproc) cores, each step pinned to $CORES (not reserved), one step at a time; load before each step in the last column"
    echo
    echo "| step | wall s | user s | sys s | core-s (user + sys) | exit | load before |"
    echo "|---|---|---|---|---|---|---|"
  } > "$OUT/project.md"
  for step in pytest rules signoff-primitives signoff-readpath; do
    local load; load=$(cut -d' ' -f1-3 /proc/loadavg)
    local rc=0
    (cd "$tmp/kulref" && taskset -c "$CORES" /usr/bin/time -f "%e %U %S" -o "$tmp/$step.time" make "$step" > "$ROOT/$OUT/project-$step.log" 2>&1) || rc=$?
    read -r wall user sys < "$tmp/$step.time"
    echo "| make $step | $wall | $user | $sys | $(echo "$user + $sys" | bc) | $rc | $load |" >> "$OUT/project.md"
  done
  # the primitives run's check times, from its report
  if [[ -f "$tmp/kulref/build/signoff/primitives/report.json" ]]; then
    cp "$tmp/kulref/build/signoff/primitives/report.json" "$ROOT/$OUT/project-primitives-report.json"
  fi
  rm -rf "$tmp"
  cat "$OUT/project.md"
}

case "$what" in
  standin) standin ;;
  rcs) rcs ;;
  project) project ;;
  all) standin; project ;;
  *) echo "usage: scripts/time_standin.sh [standin|rcs|project|all]"; exit 2 ;;
esac

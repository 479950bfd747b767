#!/usr/bin/env bash
# Runs the loop on behavioural stand-ins in a fresh folder and post-processes
# it as the sign-off bench does. Usage: benches/behav/run.sh [RTL files...]
# (default: the project's rtl/*.sv).
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
run=$(mktemp -d /tmp/loop_behav.XXXX)
rtl=${*:-$root/rtl/*.sv}
sed -e "s|\$ROOT|$root|g" -e "s|\$RTLFILES|$rtl|g" "$root/benches/behav/loop_behav.sp" > "$run/run.sp"
cd "$run"
ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log; exit 1; }
grep -E "^power_mw" run.log
SIGNOFF_DIR="$run" python3 "$root/benches/loop_post.py"
echo "run folder: $run"

#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${TIMING_DIR:-$root/build/timing}
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib

for tool in yosys sta; do
    command -v $tool > /dev/null || { echo "error: $tool is not on PATH"; exit 1; }
done
test -s "$liberty" || { echo "error: no Liberty at $liberty"; exit 1; }
mkdir -p "$out"
rm -f "$out"/gonlane_logic.v "$out"/sta.log "$out"/paths.rpt

cd "$root"
# Each module is mapped on its own, because one ABC run over the whole logic
# relaxes every path to the slowest one.
yosys -q -l "$out/yosys.log" -p "
read_slang --keep-hierarchy --top gonlane_logic $(ls rtl/*.sv | tr '\n' ' ')
synth -top gonlane_logic
dfflibmap -liberty $liberty
abc -liberty $liberty -script $root/tools/logic_timing.abc
flatten
opt_clean -purge
stat -liberty $liberty
write_verilog -noattr $out/gonlane_logic.v"
test -s "$out/gonlane_logic.v" || { echo "error: no netlist"; exit 1; }

TIMING_LIBERTY=$liberty TIMING_NETLIST=$out/gonlane_logic.v TIMING_REPORT=$out/paths.rpt \
    sta -no_init -no_splash -exit tools/logic_timing.tcl > "$out/sta.log" 2>&1 || { cat "$out/sta.log"; exit 1; }

# both figures of every clock, or the run fails
figures=""
for clock in clk_ref clk_div clk_div_open monitor_count monitor_count_open lockdet_count lockdet_count_open; do
    for check in setup hold; do
        for pattern in "${check}_slack_ns = -?[0-9]+\.[0-9]+ at [^ ]+" "${check}_violations = [0-9]+"; do
            line=$(grep -E "^$clock $pattern$" "$out/sta.log" || true)
            if [ "$(echo "$line" | grep -c .)" != 1 ]; then
                cat "$out/sta.log"
                echo "error: no single line '$clock $pattern' in the timing report"
                exit 1
            fi
            figures+="$line"$'\n'
        done
    done
done
if grep -qiE '^(error|warning: .*(not found|unknown))' "$out/sta.log"; then
    cat "$out/sta.log"
    echo "error: sta reported an error"
    exit 1
fi
printf "%s" "$figures"
grep -E '^[a-z_]+ (setup|hold)_violations_in [^ ]+ = [0-9]+$' "$out/sta.log" || true

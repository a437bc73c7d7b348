#!/bin/sh
# Run the tgate testbench at one corner
set -e
corner=${1:-slow}
case $corner in
  typical|slow|fast|fast_low_supply|fast_passives_high|slow_passives_low) ;;
  *) echo "tgate_tb: corner must be typical, slow or fast, not $corner" >&2; exit 2 ;;
esac
cd "$(dirname "$0")"

# Build the netlist if the schematic is newer
echo "tgate_tb: netlisting"
make -s -C ../.. build/xschem/tgate.spice

# Swap the corner section and read the deck from stdin, so the includes resolve here
echo "tgate_tb: corner $corner, log in tgate_tb_$corner.log"
sed "s/^\.lib corners\.lib .*/.lib corners.lib $corner/" tgate_tb.sp | ngspice -b > "tgate_tb_$corner.log" 2>&1

# Print the figures
grep -E '^(tgate_tb|ron at|sample|[a-z_0-9]+ = )' "tgate_tb_$corner.log"
if grep -qiE 'fatal|aborted|no such vector|invalid' "tgate_tb_$corner.log"; then
  echo "tgate_tb: simulation errors, see tgate_tb_$corner.log" >&2
  exit 1
fi

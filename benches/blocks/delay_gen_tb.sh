#!/bin/sh
# Run the delay generator testbench at one or more corners
set -e
[ $# -eq 0 ] && set -- typical
for corner in "$@"; do
  case $corner in
    typical|slow|fast|fast_low_supply|fast_passives_high|slow_passives_low) ;;
    *) echo "delay_gen_tb: unknown corner $corner, see corners.lib" >&2; exit 2 ;;
  esac
done
cd "$(dirname "$0")"

# Build the netlist if the schematic is newer
echo "delay_gen_tb: netlisting"
make -s -C ../.. build/xschem/delay_gen.spice

status=0
for corner in "$@"; do
  # Swap the corner section and read the deck from stdin, so the includes resolve here
  echo "delay_gen_tb: corner $corner, log in delay_gen_tb_$corner.log"
  sed "s/^\.lib corners\.lib .*/.lib corners.lib $corner/" delay_gen_tb.sp | ngspice -b > "delay_gen_tb_$corner.log" 2>&1 || status=1

  # Print the figures
  grep -E '^[a-z_0-9]+_(ns|mv|kohm|ua|na|uw|max) +=|^vmid_(run|min|pd|wake) +=' "delay_gen_tb_$corner.log" | sed 's/^/  /'
  if grep -qiE 'fatal|aborted|no such vector|failed' "delay_gen_tb_$corner.log"; then
    echo "delay_gen_tb: simulation errors at $corner, see delay_gen_tb_$corner.log" >&2
    status=1
  fi
done

# Tabulate T1 against typical when typical was run
case " $* " in *" typical "*) tabulate=yes ;; *) tabulate=no ;; esac
if [ $tabulate = yes ]; then
  echo "delay_gen_tb: T1 and T2 by corner (ns)"
  t1_typical=$(awk '$1 == "t1_ns" { print $3 }' delay_gen_tb_typical.log)
  for corner in "$@"; do
    awk -v corner="$corner" -v typical="$t1_typical" '
      $1 == "t1_ns" { t1 = $3 } $1 == "t2_ns" { t2 = $3 } $1 == "window_ns" { window = $3 }
      END { printf "  %-20s T1 %6.2f  T2 %6.2f  T2-T1 %5.2f  T1/T1(typical) %5.2f\n", corner, t1, t2, window, t1 / typical }
    ' "delay_gen_tb_$corner.log"
  done
fi
exit $status

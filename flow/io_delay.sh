#!/bin/sh
# The demultiplexers' word timing for flow/constraint.sdc: re-runs the deck of a finished clk_timing run
# (signoff sim signoff/fujara_rx.toml clk_timing --corner C) with its figures replaced by one measurement:
# the delay from each ckw fall (50 %) to every change (50 %) of de, do and ee[3:0] that follows it
# within 1.9 ns, over the seven falls after 6 ns. Prints word_tcq_min_ps, word_tcq_max_ps, word_changes.
# usage: flow/io_delay.sh RUN_DIR OUT_DIR   (RUN_DIR holds run.sp and cells.spice)
set -eu
run=$1; out=$2
[ -f "$run/run.sp" ] && [ -f "$run/cells.spice" ] || { echo "io_delay: no run.sp/cells.spice in $run" >&2; exit 1; }
mkdir -p "$out"
cp "$run/cells.spice" "$out/cells.spice"
osdi=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi
printf 'set num_threads=1\nosdi %s/psp103.osdi\nosdi %s/psp103_nqs.osdi\nosdi %s/r3_cmc.osdi\nosdi %s/mosvar.osdi\n' \
  "$osdi" "$osdi" "$osdi" "$osdi" > "$out/.spiceinit"
sed -n '1,/^\.control/p' "$run/run.sp" > "$out/io.sp"
cat >> "$out/io.sp" <<'CTL'
set noaskquit
tran 5p 40n
let h = 0.5*mean(v(vdd))
let tz = 39.7e-9
let tz2 = 39.8e-9
let dmin = 1
let dmax = 0
let nch = 0
let k = 1
while k le 7
  meas tran tf when v(ckw)=$&h fall=$&k td=6e-9 > /dev/null
  let tw = tf + 1.9e-9
  foreach n de0 de1 de2 de3 do0 do1 do2 do3 ee0 ee1 ee2 ee3
    let fn = v($n)*(time lt tz) + 2*h*(v($n) lt h)*(time ge tz2)
    meas tran tc when fn=$&h cross=1 td=$&tf > /dev/null
    if tc lt tw
      let d = tc - tf
      let nch = nch + 1
      if d lt dmin
        let dmin = d
      end
      if d gt dmax
        let dmax = d
      end
    end
  end
  let k = k + 1
end
let word_tcq_min_ps = dmin*1e12
let word_tcq_max_ps = dmax*1e12
echo "word_tcq_min_ps = $&word_tcq_min_ps"
echo "word_tcq_max_ps = $&word_tcq_max_ps"
echo "word_changes = $&nch"
.endc
.end
CTL
cd "$out" && ngspice -b io.sp > io.log 2>&1 || { tail -20 io.log >&2; exit 1; }
grep -qE '^word_changes = [1-9]' io.log || { echo "io_delay: no change of the words measured (io.log)" >&2; exit 1; }
grep -E '^word_(tcq_min_ps|tcq_max_ps|changes) = ' io.log

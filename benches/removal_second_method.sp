knot_rdff_1 removal at tt by an offset scan over the characteriser's twelve cases at each load of the index, to check its search

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param load=0.3p
.param fast_ramp={0.0186n/0.6}
.param middle_ramp={0.6408n/0.6}
.param slow_ramp={2.5074n/0.6}
.param fast_width=0.269742n
.param middle_width=0.623188n
.param slow_width=1.01374n
.param sleep_fast_ramp={0.0186n/0.6}
.param sleep_slow_ramp={2.5074n/0.6}
.param wake_edge=0.1632n
.param clock_falls=16n
.param offset_ns=1.8
.param sleep_falls={clock_falls + offset_ns*1n}
.param wake_fast={sleep_falls + sleep_fast_ramp + 20n}
.param wake_slow={sleep_falls + sleep_slow_ramp + 20n}

VDD vdd 0 {vdd}
VSS vss 0 0

* Cases follow the characteriser's order. The CLK slew is 0.0186 ns in cases 1 to 4, 0.6408 ns in
* 5 to 8 and 2.5074 ns in 9 to 12. The SLEEP slew is 2.5074 ns in the first two cases of each four
* and 0.0186 ns in the other two. Odd cases store 1 and even cases store 0, which is the value that
* the pulse under test writes and the sleep has to keep.

* A 5 ns CLK pulse at 2 ns writes the old value, and D moves to the new value at 10 ns. The pulse
* under test has the Liberty width at its slew and falls through 50 % at 16 ns. At the two slower
* slews the width lies below the ramp, so that pulse is a triangle whose 50 % points lie the width apart.

* case 1
VCLK1 clk1 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-fast_width-fast_ramp/2} 0
+ {clock_falls-fast_width+fast_ramp/2} {vdd} {clock_falls-fast_ramp/2} {vdd} {clock_falls+fast_ramp/2} 0)
VD1 d1 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP1 sleep1 0 pwl(0 {vdd} {sleep_falls-sleep_slow_ramp/2} {vdd} {sleep_falls+sleep_slow_ramp/2} 0
+ {wake_slow-wake_edge/2} 0 {wake_slow+wake_edge/2} {vdd})
X1 d1 clk1 sleep1 q1 vdd vss vgnd1 knot_rdff_1
CQ1 q1 0 {load}
S1 vgnd1 vss sleep1 0 footer

* case 2
VCLK2 clk2 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-fast_width-fast_ramp/2} 0
+ {clock_falls-fast_width+fast_ramp/2} {vdd} {clock_falls-fast_ramp/2} {vdd} {clock_falls+fast_ramp/2} 0)
VD2 d2 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP2 sleep2 0 pwl(0 {vdd} {sleep_falls-sleep_slow_ramp/2} {vdd} {sleep_falls+sleep_slow_ramp/2} 0
+ {wake_slow-wake_edge/2} 0 {wake_slow+wake_edge/2} {vdd})
X2 d2 clk2 sleep2 q2 vdd vss vgnd2 knot_rdff_1
CQ2 q2 0 {load}
S2 vgnd2 vss sleep2 0 footer

* case 3
VCLK3 clk3 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-fast_width-fast_ramp/2} 0
+ {clock_falls-fast_width+fast_ramp/2} {vdd} {clock_falls-fast_ramp/2} {vdd} {clock_falls+fast_ramp/2} 0)
VD3 d3 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP3 sleep3 0 pwl(0 {vdd} {sleep_falls-sleep_fast_ramp/2} {vdd} {sleep_falls+sleep_fast_ramp/2} 0
+ {wake_fast-wake_edge/2} 0 {wake_fast+wake_edge/2} {vdd})
X3 d3 clk3 sleep3 q3 vdd vss vgnd3 knot_rdff_1
CQ3 q3 0 {load}
S3 vgnd3 vss sleep3 0 footer

* case 4
VCLK4 clk4 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-fast_width-fast_ramp/2} 0
+ {clock_falls-fast_width+fast_ramp/2} {vdd} {clock_falls-fast_ramp/2} {vdd} {clock_falls+fast_ramp/2} 0)
VD4 d4 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP4 sleep4 0 pwl(0 {vdd} {sleep_falls-sleep_fast_ramp/2} {vdd} {sleep_falls+sleep_fast_ramp/2} 0
+ {wake_fast-wake_edge/2} 0 {wake_fast+wake_edge/2} {vdd})
X4 d4 clk4 sleep4 q4 vdd vss vgnd4 knot_rdff_1
CQ4 q4 0 {load}
S4 vgnd4 vss sleep4 0 footer

* case 5
VCLK5 clk5 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-middle_width-middle_ramp/2} 0
+ {clock_falls-middle_width/2} {vdd*(0.5+0.5*middle_width/middle_ramp)} {clock_falls+middle_ramp/2} 0)
VD5 d5 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP5 sleep5 0 pwl(0 {vdd} {sleep_falls-sleep_slow_ramp/2} {vdd} {sleep_falls+sleep_slow_ramp/2} 0
+ {wake_slow-wake_edge/2} 0 {wake_slow+wake_edge/2} {vdd})
X5 d5 clk5 sleep5 q5 vdd vss vgnd5 knot_rdff_1
CQ5 q5 0 {load}
S5 vgnd5 vss sleep5 0 footer

* case 6
VCLK6 clk6 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-middle_width-middle_ramp/2} 0
+ {clock_falls-middle_width/2} {vdd*(0.5+0.5*middle_width/middle_ramp)} {clock_falls+middle_ramp/2} 0)
VD6 d6 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP6 sleep6 0 pwl(0 {vdd} {sleep_falls-sleep_slow_ramp/2} {vdd} {sleep_falls+sleep_slow_ramp/2} 0
+ {wake_slow-wake_edge/2} 0 {wake_slow+wake_edge/2} {vdd})
X6 d6 clk6 sleep6 q6 vdd vss vgnd6 knot_rdff_1
CQ6 q6 0 {load}
S6 vgnd6 vss sleep6 0 footer

* case 7
VCLK7 clk7 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-middle_width-middle_ramp/2} 0
+ {clock_falls-middle_width/2} {vdd*(0.5+0.5*middle_width/middle_ramp)} {clock_falls+middle_ramp/2} 0)
VD7 d7 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP7 sleep7 0 pwl(0 {vdd} {sleep_falls-sleep_fast_ramp/2} {vdd} {sleep_falls+sleep_fast_ramp/2} 0
+ {wake_fast-wake_edge/2} 0 {wake_fast+wake_edge/2} {vdd})
X7 d7 clk7 sleep7 q7 vdd vss vgnd7 knot_rdff_1
CQ7 q7 0 {load}
S7 vgnd7 vss sleep7 0 footer

* case 8
VCLK8 clk8 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-middle_width-middle_ramp/2} 0
+ {clock_falls-middle_width/2} {vdd*(0.5+0.5*middle_width/middle_ramp)} {clock_falls+middle_ramp/2} 0)
VD8 d8 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP8 sleep8 0 pwl(0 {vdd} {sleep_falls-sleep_fast_ramp/2} {vdd} {sleep_falls+sleep_fast_ramp/2} 0
+ {wake_fast-wake_edge/2} 0 {wake_fast+wake_edge/2} {vdd})
X8 d8 clk8 sleep8 q8 vdd vss vgnd8 knot_rdff_1
CQ8 q8 0 {load}
S8 vgnd8 vss sleep8 0 footer

* case 9
VCLK9 clk9 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-slow_width-slow_ramp/2} 0
+ {clock_falls-slow_width/2} {vdd*(0.5+0.5*slow_width/slow_ramp)} {clock_falls+slow_ramp/2} 0)
VD9 d9 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP9 sleep9 0 pwl(0 {vdd} {sleep_falls-sleep_slow_ramp/2} {vdd} {sleep_falls+sleep_slow_ramp/2} 0
+ {wake_slow-wake_edge/2} 0 {wake_slow+wake_edge/2} {vdd})
X9 d9 clk9 sleep9 q9 vdd vss vgnd9 knot_rdff_1
CQ9 q9 0 {load}
S9 vgnd9 vss sleep9 0 footer

* case 10
VCLK10 clk10 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-slow_width-slow_ramp/2} 0
+ {clock_falls-slow_width/2} {vdd*(0.5+0.5*slow_width/slow_ramp)} {clock_falls+slow_ramp/2} 0)
VD10 d10 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP10 sleep10 0 pwl(0 {vdd} {sleep_falls-sleep_slow_ramp/2} {vdd} {sleep_falls+sleep_slow_ramp/2} 0
+ {wake_slow-wake_edge/2} 0 {wake_slow+wake_edge/2} {vdd})
X10 d10 clk10 sleep10 q10 vdd vss vgnd10 knot_rdff_1
CQ10 q10 0 {load}
S10 vgnd10 vss sleep10 0 footer

* case 11
VCLK11 clk11 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-slow_width-slow_ramp/2} 0
+ {clock_falls-slow_width/2} {vdd*(0.5+0.5*slow_width/slow_ramp)} {clock_falls+slow_ramp/2} 0)
VD11 d11 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP11 sleep11 0 pwl(0 {vdd} {sleep_falls-sleep_fast_ramp/2} {vdd} {sleep_falls+sleep_fast_ramp/2} 0
+ {wake_fast-wake_edge/2} 0 {wake_fast+wake_edge/2} {vdd})
X11 d11 clk11 sleep11 q11 vdd vss vgnd11 knot_rdff_1
CQ11 q11 0 {load}
S11 vgnd11 vss sleep11 0 footer

* case 12
VCLK12 clk12 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_falls-slow_width-slow_ramp/2} 0
+ {clock_falls-slow_width/2} {vdd*(0.5+0.5*slow_width/slow_ramp)} {clock_falls+slow_ramp/2} 0)
VD12 d12 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP12 sleep12 0 pwl(0 {vdd} {sleep_falls-sleep_fast_ramp/2} {vdd} {sleep_falls+sleep_fast_ramp/2} 0
+ {wake_fast-wake_edge/2} 0 {wake_fast+wake_edge/2} {vdd})
X12 d12 clk12 sleep12 q12 vdd vss vgnd12 knot_rdff_1
CQ12 q12 0 {load}
S12 vgnd12 vss sleep12 0 footer

.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* Each instance is released at the new value, so that a pass cannot come from the operating point and
* the earlier pulse has to write the old value.
.ic v(q1)=1.2 v(x1.memorynode2)=1.2 v(x1.slaveout)=1.2 v(x1.memorynode1)=0 v(x1.node3)=0
.ic v(q2)=0 v(x2.memorynode2)=0 v(x2.slaveout)=0 v(x2.memorynode1)=1.2 v(x2.node3)=1.2
.ic v(q3)=1.2 v(x3.memorynode2)=1.2 v(x3.slaveout)=1.2 v(x3.memorynode1)=0 v(x3.node3)=0
.ic v(q4)=0 v(x4.memorynode2)=0 v(x4.slaveout)=0 v(x4.memorynode1)=1.2 v(x4.node3)=1.2
.ic v(q5)=1.2 v(x5.memorynode2)=1.2 v(x5.slaveout)=1.2 v(x5.memorynode1)=0 v(x5.node3)=0
.ic v(q6)=0 v(x6.memorynode2)=0 v(x6.slaveout)=0 v(x6.memorynode1)=1.2 v(x6.node3)=1.2
.ic v(q7)=1.2 v(x7.memorynode2)=1.2 v(x7.slaveout)=1.2 v(x7.memorynode1)=0 v(x7.node3)=0
.ic v(q8)=0 v(x8.memorynode2)=0 v(x8.slaveout)=0 v(x8.memorynode1)=1.2 v(x8.node3)=1.2
.ic v(q9)=1.2 v(x9.memorynode2)=1.2 v(x9.slaveout)=1.2 v(x9.memorynode1)=0 v(x9.node3)=0
.ic v(q10)=0 v(x10.memorynode2)=0 v(x10.slaveout)=0 v(x10.memorynode1)=1.2 v(x10.node3)=1.2
.ic v(q11)=1.2 v(x11.memorynode2)=1.2 v(x11.slaveout)=1.2 v(x11.memorynode1)=0 v(x11.node3)=0
.ic v(q12)=0 v(x12.memorynode2)=0 v(x12.slaveout)=0 v(x12.memorynode1)=1.2 v(x12.node3)=1.2

* The characteriser starts each trial from the levels of a written cell and runs gear integration with
* a largest step of 1 ns. This scan writes the old value in every run and runs trapezoidal integration
* with a largest step of 20 ps.
.option method=trap

.control
set num_threads=1
compose stored values 1 0 1 0 1 0 1 0 1 0 1 0
compose clock_slews values 0.0186 0.0186 0.0186 0.0186 0.6408 0.6408 0.6408 0.6408 2.5074 2.5074 2.5074 2.5074
compose sleep_slews values 2.5074 2.5074 0.0186 0.0186 2.5074 2.5074 0.0186 0.0186 2.5074 2.5074 0.0186 0.0186

* ngspice reads a dot as part of a variable's name, so the storage net's name after the instance
* comes from a second variable.
set memory = .memorynode2

* the scan at each load of the index on Q
let overall = 0
set overall_load = none
foreach load 1e-15 2.34e-14 6.48e-14 1.8e-13 3e-13
  alterparam load=$load
  * last offset at which each case lost the value, one step below the scan while it has lost none
  let last_lost = vector(12) * 0 + 1.75

  foreach offset 1.80 1.85 1.90 1.95 2.00 2.05 2.10 2.15 2.20 2.25 2.30 2.35 2.40 2.45 2.50 2.55 2.60 2.65 2.70 2.75 2.80 2.85 2.90
    alterparam offset_ns=$offset
    reset
    tran 10p 84n 0 20p
    set kept = ""
    set lost = ""

    foreach case 1 2 3 4 5 6 7 8 9 10 11 12
      let index = $case - 1
      let new = stored[index] * 1.2
      let old = 1.2 - new

      * judged 40 ns after the wake
      let judged = 16n + $offset * 1n + sleep_slews[index] / 0.6 * 1n + 60n

      * meas prints every result, which would bury the summary, so its output is discarded
      meas tran q_before find v(q$case) at=12n > /dev/null
      meas tran memory_before find v(x$case$memory) at=12n > /dev/null
      meas tran q_end find v(q$case) at=$&judged > /dev/null
      meas tran memory_end find v(x$case$memory) at=$&judged > /dev/null

      * benches/run_deck.sh fails a run whose log holds the word error
      let written = (abs(q_before - old) lt 0.12) * (abs(memory_before - old) lt 0.12)
      if written eq 0
        echo "error: case $case does not hold the old value before the pulse at offset $offset ns"
      end

      * new value kept
      let passed = (abs(q_end - new) lt 0.12) * (abs(memory_end - new) lt 0.12)
      if passed eq 1
        set kept = "$kept $case"
      else
        set lost = "$lost $case"
        let last_lost[index] = $offset
      end
    end
    echo "offset $offset ns: kept$kept, lost$lost"
  end

  * least offset from which each case keeps the value at every larger offset of the scan
  let least = last_lost + 0.05
  let largest = vecmax(least)
  foreach case 1 2 3 4 5 6 7 8 9 10 11 12
    let index = $case - 1
    let value = stored[index]
    let clock_slew = clock_slews[index]
    let sleep_slew = sleep_slews[index]
    let case_least = least[index]
    if case_least gt 2.925
      echo "case $case, CLK $&clock_slew ns, SLEEP $&sleep_slew ns, stored $&value: lost at 2.9 ns, the top of the scan"
    else
      echo "case $case, CLK $&clock_slew ns, SLEEP $&sleep_slew ns, stored $&value: kept from $&case_least ns"
    end
  end
  set setting = ""
  foreach case 1 2 3 4 5 6 7 8 9 10 11 12
    let index = $case - 1
    if abs(least[index] - largest) lt 0.001
      set setting = "$setting $case"
    end
  end
  echo "load $load F: largest over the cases $&largest ns, set by case$setting"
  if largest gt overall
    let overall = largest
    set overall_load = $load
  end
end
echo "largest over the cases and loads $&overall ns, at load $overall_load F"
.endc

* This deck checks whether knot_rdff_1 at tt keeps the value that a CLK-high pulse of the Liberty width
* writes when SLEEP falls the offset after CLK falls, in the characteriser's twelve cases at each load
* of the index on Q. In its run on the netlist extracted from commit 74d9432, with the Liberty widths of
* commit 5555b90, only cases 1, 5 and 9, which store 1 under the slow SLEEP edge, lost the value. Case 1
* kept it from 2.40 ns with 23.4 and 64.8 fF, which sets the largest least offset of the scan at 2.40 ns
* against the Liberty removal of 2.531 ns. With 1 fF case 9 set the load's figure at 2.35 ns, and with
* 0.18 and 0.3 pF case 1 did, at 2.20 and 2.15 ns.
.end

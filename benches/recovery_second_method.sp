knot_rdff_1 recovery at tt by an offset scan over the characteriser's twelve cases at each load of the index, to check its search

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
.param sleep_edge=0.1632n
.param sleep_falls=13n
.param offset_ns=1.5
.param wake_fast={sleep_falls + 20n + sleep_fast_ramp/2}
.param wake_slow={sleep_falls + 20n + sleep_slow_ramp/2}
.param clock_rises_fast={wake_fast + offset_ns*1n}
.param clock_rises_slow={wake_slow + offset_ns*1n}

VDD vdd 0 {vdd}
VSS vss 0 0

* Cases follow the characteriser's order. The CLK slew is 0.0186 ns in cases 1 to 4, 0.6408 ns in
* 5 to 8 and 2.5074 ns in 9 to 12. The SLEEP slew is 2.5074 ns in the first two cases of each four
* and 0.0186 ns in the other two. Odd cases store 1 and even cases store 0 before the sleep, and the
* first pulse after the wake has to write the complement.

* A 5 ns CLK pulse at 2 ns writes the stored value, D moves to the complement at 10 ns and SLEEP
* falls through 50 % at 13 ns. SLEEP starts to rise 20 ns later with the case's slew, and CLK rises
* through 50 % the offset after SLEEP does. The pulse has the Liberty width at its slew. At the two
* slower slews the width lies below the ramp, so that pulse is a triangle whose 50 % points lie the
* width apart.

* case 1
VCLK1 clk1 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_slow-fast_ramp/2} 0
+ {clock_rises_slow+fast_ramp/2} {vdd} {clock_rises_slow+fast_width-fast_ramp/2} {vdd}
+ {clock_rises_slow+fast_width+fast_ramp/2} 0)
VD1 d1 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP1 sleep1 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_slow-sleep_slow_ramp/2} 0 {wake_slow+sleep_slow_ramp/2} {vdd})
X1 d1 clk1 sleep1 q1 vdd vss vgnd1 knot_rdff_1
CQ1 q1 0 {load}
S1 vgnd1 vss sleep1 0 footer

* case 2
VCLK2 clk2 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_slow-fast_ramp/2} 0
+ {clock_rises_slow+fast_ramp/2} {vdd} {clock_rises_slow+fast_width-fast_ramp/2} {vdd}
+ {clock_rises_slow+fast_width+fast_ramp/2} 0)
VD2 d2 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP2 sleep2 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_slow-sleep_slow_ramp/2} 0 {wake_slow+sleep_slow_ramp/2} {vdd})
X2 d2 clk2 sleep2 q2 vdd vss vgnd2 knot_rdff_1
CQ2 q2 0 {load}
S2 vgnd2 vss sleep2 0 footer

* case 3
VCLK3 clk3 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_fast-fast_ramp/2} 0
+ {clock_rises_fast+fast_ramp/2} {vdd} {clock_rises_fast+fast_width-fast_ramp/2} {vdd}
+ {clock_rises_fast+fast_width+fast_ramp/2} 0)
VD3 d3 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP3 sleep3 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_fast-sleep_fast_ramp/2} 0 {wake_fast+sleep_fast_ramp/2} {vdd})
X3 d3 clk3 sleep3 q3 vdd vss vgnd3 knot_rdff_1
CQ3 q3 0 {load}
S3 vgnd3 vss sleep3 0 footer

* case 4
VCLK4 clk4 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_fast-fast_ramp/2} 0
+ {clock_rises_fast+fast_ramp/2} {vdd} {clock_rises_fast+fast_width-fast_ramp/2} {vdd}
+ {clock_rises_fast+fast_width+fast_ramp/2} 0)
VD4 d4 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP4 sleep4 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_fast-sleep_fast_ramp/2} 0 {wake_fast+sleep_fast_ramp/2} {vdd})
X4 d4 clk4 sleep4 q4 vdd vss vgnd4 knot_rdff_1
CQ4 q4 0 {load}
S4 vgnd4 vss sleep4 0 footer

* case 5
VCLK5 clk5 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_slow-middle_ramp/2} 0
+ {clock_rises_slow+middle_width/2} {vdd*(0.5+0.5*middle_width/middle_ramp)} {clock_rises_slow+middle_width+middle_ramp/2} 0)
VD5 d5 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP5 sleep5 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_slow-sleep_slow_ramp/2} 0 {wake_slow+sleep_slow_ramp/2} {vdd})
X5 d5 clk5 sleep5 q5 vdd vss vgnd5 knot_rdff_1
CQ5 q5 0 {load}
S5 vgnd5 vss sleep5 0 footer

* case 6
VCLK6 clk6 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_slow-middle_ramp/2} 0
+ {clock_rises_slow+middle_width/2} {vdd*(0.5+0.5*middle_width/middle_ramp)} {clock_rises_slow+middle_width+middle_ramp/2} 0)
VD6 d6 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP6 sleep6 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_slow-sleep_slow_ramp/2} 0 {wake_slow+sleep_slow_ramp/2} {vdd})
X6 d6 clk6 sleep6 q6 vdd vss vgnd6 knot_rdff_1
CQ6 q6 0 {load}
S6 vgnd6 vss sleep6 0 footer

* case 7
VCLK7 clk7 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_fast-middle_ramp/2} 0
+ {clock_rises_fast+middle_width/2} {vdd*(0.5+0.5*middle_width/middle_ramp)} {clock_rises_fast+middle_width+middle_ramp/2} 0)
VD7 d7 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP7 sleep7 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_fast-sleep_fast_ramp/2} 0 {wake_fast+sleep_fast_ramp/2} {vdd})
X7 d7 clk7 sleep7 q7 vdd vss vgnd7 knot_rdff_1
CQ7 q7 0 {load}
S7 vgnd7 vss sleep7 0 footer

* case 8
VCLK8 clk8 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_fast-middle_ramp/2} 0
+ {clock_rises_fast+middle_width/2} {vdd*(0.5+0.5*middle_width/middle_ramp)} {clock_rises_fast+middle_width+middle_ramp/2} 0)
VD8 d8 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP8 sleep8 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_fast-sleep_fast_ramp/2} 0 {wake_fast+sleep_fast_ramp/2} {vdd})
X8 d8 clk8 sleep8 q8 vdd vss vgnd8 knot_rdff_1
CQ8 q8 0 {load}
S8 vgnd8 vss sleep8 0 footer

* case 9
VCLK9 clk9 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_slow-slow_ramp/2} 0
+ {clock_rises_slow+slow_width/2} {vdd*(0.5+0.5*slow_width/slow_ramp)} {clock_rises_slow+slow_width+slow_ramp/2} 0)
VD9 d9 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP9 sleep9 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_slow-sleep_slow_ramp/2} 0 {wake_slow+sleep_slow_ramp/2} {vdd})
X9 d9 clk9 sleep9 q9 vdd vss vgnd9 knot_rdff_1
CQ9 q9 0 {load}
S9 vgnd9 vss sleep9 0 footer

* case 10
VCLK10 clk10 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_slow-slow_ramp/2} 0
+ {clock_rises_slow+slow_width/2} {vdd*(0.5+0.5*slow_width/slow_ramp)} {clock_rises_slow+slow_width+slow_ramp/2} 0)
VD10 d10 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP10 sleep10 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_slow-sleep_slow_ramp/2} 0 {wake_slow+sleep_slow_ramp/2} {vdd})
X10 d10 clk10 sleep10 q10 vdd vss vgnd10 knot_rdff_1
CQ10 q10 0 {load}
S10 vgnd10 vss sleep10 0 footer

* case 11
VCLK11 clk11 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_fast-slow_ramp/2} 0
+ {clock_rises_fast+slow_width/2} {vdd*(0.5+0.5*slow_width/slow_ramp)} {clock_rises_fast+slow_width+slow_ramp/2} 0)
VD11 d11 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VSLEEP11 sleep11 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_fast-sleep_fast_ramp/2} 0 {wake_fast+sleep_fast_ramp/2} {vdd})
X11 d11 clk11 sleep11 q11 vdd vss vgnd11 knot_rdff_1
CQ11 q11 0 {load}
S11 vgnd11 vss sleep11 0 footer

* case 12
VCLK12 clk12 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {clock_rises_fast-slow_ramp/2} 0
+ {clock_rises_fast+slow_width/2} {vdd*(0.5+0.5*slow_width/slow_ramp)} {clock_rises_fast+slow_width+slow_ramp/2} 0)
VD12 d12 0 pwl(0 0 10n 0 10.1n {vdd})
VSLEEP12 sleep12 0 pwl(0 {vdd} {sleep_falls-sleep_edge/2} {vdd} {sleep_falls+sleep_edge/2} 0
+ {wake_fast-sleep_fast_ramp/2} 0 {wake_fast+sleep_fast_ramp/2} {vdd})
X12 d12 clk12 sleep12 q12 vdd vss vgnd12 knot_rdff_1
CQ12 q12 0 {load}
S12 vgnd12 vss sleep12 0 footer

.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* Each instance is released at the complement, so that a pass cannot come from the operating point
* and the earlier pulse has to write the stored value.
.ic v(q1)=0 v(x1.memorynode2)=0 v(x1.slaveout)=0 v(x1.memorynode1)=1.2 v(x1.node3)=1.2
.ic v(q2)=1.2 v(x2.memorynode2)=1.2 v(x2.slaveout)=1.2 v(x2.memorynode1)=0 v(x2.node3)=0
.ic v(q3)=0 v(x3.memorynode2)=0 v(x3.slaveout)=0 v(x3.memorynode1)=1.2 v(x3.node3)=1.2
.ic v(q4)=1.2 v(x4.memorynode2)=1.2 v(x4.slaveout)=1.2 v(x4.memorynode1)=0 v(x4.node3)=0
.ic v(q5)=0 v(x5.memorynode2)=0 v(x5.slaveout)=0 v(x5.memorynode1)=1.2 v(x5.node3)=1.2
.ic v(q6)=1.2 v(x6.memorynode2)=1.2 v(x6.slaveout)=1.2 v(x6.memorynode1)=0 v(x6.node3)=0
.ic v(q7)=0 v(x7.memorynode2)=0 v(x7.slaveout)=0 v(x7.memorynode1)=1.2 v(x7.node3)=1.2
.ic v(q8)=1.2 v(x8.memorynode2)=1.2 v(x8.slaveout)=1.2 v(x8.memorynode1)=0 v(x8.node3)=0
.ic v(q9)=0 v(x9.memorynode2)=0 v(x9.slaveout)=0 v(x9.memorynode1)=1.2 v(x9.node3)=1.2
.ic v(q10)=1.2 v(x10.memorynode2)=1.2 v(x10.slaveout)=1.2 v(x10.memorynode1)=0 v(x10.node3)=0
.ic v(q11)=0 v(x11.memorynode2)=0 v(x11.slaveout)=0 v(x11.memorynode1)=1.2 v(x11.node3)=1.2
.ic v(q12)=1.2 v(x12.memorynode2)=1.2 v(x12.slaveout)=1.2 v(x12.memorynode1)=0 v(x12.node3)=0

* The characteriser starts each trial from the levels of a written cell and runs gear integration with
* a largest step of 1 ns. This scan writes the stored value in every run and runs trapezoidal
* integration with a largest step of 20 ps.
.option method=trap

.control
set num_threads=1
compose stored values 1 0 1 0 1 0 1 0 1 0 1 0
compose clock_slews values 0.0186 0.0186 0.0186 0.0186 0.6408 0.6408 0.6408 0.6408 2.5074 2.5074 2.5074 2.5074
compose sleep_slews values 2.5074 2.5074 0.0186 0.0186 2.5074 2.5074 0.0186 0.0186 2.5074 2.5074 0.0186 0.0186
compose widths values 0.269742 0.269742 0.269742 0.269742 0.623188 0.623188 0.623188 0.623188 1.01374 1.01374 1.01374 1.01374

* ngspice reads a dot as part of a variable's name, so the storage net's name after the instance
* comes from a second variable.
set memory = .memorynode2

* the scan at each load of the index on Q
let overall = 0
set overall_load = none
foreach load 1e-15 2.34e-14 6.48e-14 1.8e-13 3e-13
  alterparam load=$load
  * last offset at which each case missed the write, one step below the scan while it has missed none
  let last_missed = vector(12) * 0 + 1.45

  foreach offset 1.50 1.55 1.60 1.65 1.70 1.75 1.80 1.85 1.90 1.95 2.00 2.05 2.10 2.15 2.20 2.25 2.30 2.35 2.40 2.45 2.50 2.55 2.60
    alterparam offset_ns=$offset
    reset
    tran 10p 70n 0 20p
    set wrote = ""
    set missed = ""

    foreach case 1 2 3 4 5 6 7 8 9 10 11 12
      let index = $case - 1
      let old = stored[index] * 1.2
      let new = 1.2 - old

      * judged 30 ns after the pulse
      let judged = 33n + sleep_slews[index] / 0.6 * 0.5n + $offset * 1n + widths[index] * 1n + 30n

      * meas prints every result, which would bury the summary, so its output is discarded
      meas tran q_before find v(q$case) at=12n > /dev/null
      meas tran memory_before find v(x$case$memory) at=12n > /dev/null
      meas tran memory_asleep find v(x$case$memory) at=32n > /dev/null
      meas tran q_end find v(q$case) at=$&judged > /dev/null
      meas tran memory_end find v(x$case$memory) at=$&judged > /dev/null

      * benches/run_deck.sh fails a run whose log holds the word error
      let written = (abs(q_before - old) lt 0.12) * (abs(memory_before - old) lt 0.12)
      if written eq 0
        echo "error: case $case does not hold the stored value before the sleep at offset $offset ns"
      end
      if abs(memory_asleep - old) ge 0.12
        echo "error: case $case loses the stored value in the sleep at offset $offset ns"
      end

      * complement written
      let passed = (abs(q_end - new) lt 0.12) * (abs(memory_end - new) lt 0.12)
      if passed eq 1
        set wrote = "$wrote $case"
      else
        set missed = "$missed $case"
        let last_missed[index] = $offset
      end
    end
    echo "offset $offset ns: wrote$wrote, missed$missed"
  end

  * least offset from which each case writes at every larger offset of the scan
  let least = last_missed + 0.05
  let largest = vecmax(least)
  foreach case 1 2 3 4 5 6 7 8 9 10 11 12
    let index = $case - 1
    let value = stored[index]
    let clock_slew = clock_slews[index]
    let sleep_slew = sleep_slews[index]
    let case_least = least[index]
    if case_least gt 2.625
      echo "case $case, CLK $&clock_slew ns, SLEEP $&sleep_slew ns, stored $&value: missed at 2.6 ns, the top of the scan"
    else
      echo "case $case, CLK $&clock_slew ns, SLEEP $&sleep_slew ns, stored $&value: wrote from $&case_least ns"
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

* This deck checks whether the first CLK-high pulse of the Liberty width after a wake writes the
* complement of the stored value in knot_rdff_1 at tt when CLK rises the offset after SLEEP, in the
* characteriser's twelve cases at each load of the index on Q. In its run on the netlist extracted from
* commit 74d9432, with the Liberty widths of commit 5555b90, case 1, with the fastest CLK edge, the slow
* SLEEP edge and a stored 1, set the figure of every load: 2.05 ns with 1 fF, 2.00 ns with 23.4 fF, 1.95
* ns with 64.8 fF and 1.90 ns with 0.18 and 0.3 pF. The largest least offset of the scan, 2.05 ns, lies
* below the Liberty recovery of 2.25 ns. Case 2 wrote from 1.60 to 1.85 ns by load, and the other ten
* cases over the whole scan.
.end

knot_rdff_1 and knot_tmrdff_1 minimum CLK-high pulse at tt by a scan of widths, to check the minimum pulse bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param ramp={2.5074n/0.6}
.param start=20n
.param width_ns=0.9
.param width={width_ns*1n}

VDD vdd 0 {vdd}
VSS vss 0 0
VSLEEP sleep 0 {vdd}

* A 5 ns CLK pulse with fast edges writes the complement at 2 ns, and D moves to the new value at
* 10 ns. The pulse under test has the slow ramp and begins at 20 ns. Every width of the scan lies
* below the ramp, so that pulse is a triangle whose 50 % points lie the width apart.
VCLK clk 0 pwl(0 0 2n 0 2.1n {vdd} 7n {vdd} 7.1n 0 {start} 0
+ {start+ramp/2+width/2} {vdd*(0.5+0.5*width/ramp)} {start+ramp+width} 0)
VDATA0 data0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
VDATA1 data1 0 pwl(0 0 10n 0 10.1n {vdd})

* each instance writes the value that ends its name, with 0.3 pF on Q
XRDFF0 data0 clk sleep q_rdff0 vdd vss vgnd_rdff knot_rdff_1
XRDFF1 data1 clk sleep q_rdff1 vdd vss vgnd_rdff knot_rdff_1
XTMR0 data0 clk sleep q_tmr0 vdd vss vgnd_tmr knot_tmrdff_1
XTMR1 data1 clk sleep q_tmr1 vdd vss vgnd_tmr knot_tmrdff_1
CRDFF0 q_rdff0 0 0.3p
CRDFF1 q_rdff1 0 0.3p
CTMR0 q_tmr0 0 0.3p
CTMR1 q_tmr1 0 0.3p
SFOOTER_RDFF vgnd_rdff vss sleep 0 footer
SFOOTER_TMR vgnd_tmr vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* The bench judges 10 ns after the pulse on gear integration with a largest step of 1 ns. This scan
* judges at 199 ns, about 174 ns after the pulse, on trapezoidal integration with a largest step of
* 50 ps. Two widths of the scan are the Liberty widths at tt in the files of commit 5596713,
* 0.868922 ns of knot_tmrdff_1 and 0.965469 ns of knot_rdff_1.
.control
set num_threads=1
set rdff_lost = none
set tmr_lost = none
foreach width 0.80 0.81 0.82 0.83 0.84 0.85 0.86 0.868922 0.87 0.88 0.89 0.90 0.91 0.92 0.93 0.94 0.95 0.96 0.965469 0.97 0.98 0.99 1.00
  alterparam width_ns=$width
  reset
  tran 10p 200n 0 50p

  * Q and MemoryNode2 of every copy at the complement before the pulse and at the new value at the end
  meas tran q_rdff0_before find v(q_rdff0) at=19n
  meas tran q_rdff0_end find v(q_rdff0) at=199n
  meas tran memory_rdff0_before find v(xrdff0.memorynode2) at=19n
  meas tran memory_rdff0_end find v(xrdff0.memorynode2) at=199n
  meas tran q_rdff1_before find v(q_rdff1) at=19n
  meas tran q_rdff1_end find v(q_rdff1) at=199n
  meas tran memory_rdff1_before find v(xrdff1.memorynode2) at=19n
  meas tran memory_rdff1_end find v(xrdff1.memorynode2) at=199n
  meas tran q_tmr0_before find v(q_tmr0) at=19n
  meas tran q_tmr0_end find v(q_tmr0) at=199n
  meas tran memory_tmr0a_before find v(xtmr0.memorynode2a) at=19n
  meas tran memory_tmr0a_end find v(xtmr0.memorynode2a) at=199n
  meas tran memory_tmr0b_before find v(xtmr0.memorynode2b) at=19n
  meas tran memory_tmr0b_end find v(xtmr0.memorynode2b) at=199n
  meas tran memory_tmr0c_before find v(xtmr0.memorynode2c) at=19n
  meas tran memory_tmr0c_end find v(xtmr0.memorynode2c) at=199n
  meas tran q_tmr1_before find v(q_tmr1) at=19n
  meas tran q_tmr1_end find v(q_tmr1) at=199n
  meas tran memory_tmr1a_before find v(xtmr1.memorynode2a) at=19n
  meas tran memory_tmr1a_end find v(xtmr1.memorynode2a) at=199n
  meas tran memory_tmr1b_before find v(xtmr1.memorynode2b) at=19n
  meas tran memory_tmr1b_end find v(xtmr1.memorynode2b) at=199n
  meas tran memory_tmr1c_before find v(xtmr1.memorynode2c) at=19n
  meas tran memory_tmr1c_end find v(xtmr1.memorynode2c) at=199n
  let started_rdff0 = (q_rdff0_before gt 1.08) * (memory_rdff0_before gt 1.08)
  let started_rdff1 = (q_rdff1_before lt 0.12) * (memory_rdff1_before lt 0.12)
  let started_tmr0 = (q_tmr0_before gt 1.08) * (memory_tmr0a_before gt 1.08) * (memory_tmr0b_before gt 1.08) * (memory_tmr0c_before gt 1.08)
  let started_tmr1 = (q_tmr1_before lt 0.12) * (memory_tmr1a_before lt 0.12) * (memory_tmr1b_before lt 0.12) * (memory_tmr1c_before lt 0.12)
  let started = started_rdff0 * started_rdff1 * started_tmr0 * started_tmr1
  let rdff0 = (q_rdff0_end lt 0.12) * (memory_rdff0_end lt 0.12)
  let rdff1 = (q_rdff1_end gt 1.08) * (memory_rdff1_end gt 1.08)
  let tmr0 = (q_tmr0_end lt 0.12) * (memory_tmr0a_end lt 0.12) * (memory_tmr0b_end lt 0.12) * (memory_tmr0c_end lt 0.12)
  let tmr1 = (q_tmr1_end gt 1.08) * (memory_tmr1a_end gt 1.08) * (memory_tmr1b_end gt 1.08) * (memory_tmr1c_end gt 1.08)
  echo "width $width ns: knot_rdff_1 data0 $&rdff0 data1 $&rdff1, knot_tmrdff_1 data0 $&tmr0 data1 $&tmr1"

  * benches/run_deck.sh fails a run whose log holds the word error
  if started eq 0
    echo "error: the complement was not in place before the pulse of $width ns"
  end
  if rdff0 * rdff1 eq 0
    set rdff_lost = $width
  end
  if tmr0 * tmr1 eq 0
    set tmr_lost = $width
  end
end
echo "knot_rdff_1: widest width that lost a value $rdff_lost ns"
echo "knot_tmrdff_1: widest width that lost a value $tmr_lost ns"
.endc
.end

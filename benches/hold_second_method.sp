knot_rdff_1 and knot_tmrdff_1 supply current after a wake at tt, to check the hold bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param edge={2.5074n/0.6}

VSS vss 0 0
VHIGH high 0 {vdd}

* D at the value to store, captured at 5 ns, CLK low from 10 ns, SLEEP falls at 20 ns and rises at 200 ns
VCLK clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
VSLEEP sleep 0 pwl(0 {vdd} 20n {vdd} {20n+edge} 0 200n 0 {200n+edge} {vdd})
VDATA0 data0 0 0
VDATA1 data1 0 {vdd}

* each flip-flop on a supply of its own, one pair of each cell on a shared VGND and footer switch
VRDFF0 vdd_rdff0 0 {vdd}
VRDFF1 vdd_rdff1 0 {vdd}
VTMR0 vdd_tmr0 0 {vdd}
VTMR1 vdd_tmr1 0 {vdd}
XRDFF0 data0 clk sleep q_rdff0 vdd_rdff0 vss vgnd_rdff knot_rdff_1
XRDFF1 data1 clk sleep q_rdff1 vdd_rdff1 vss vgnd_rdff knot_rdff_1
XTMR0 data0 clk sleep q_tmr0 vdd_tmr0 vss vgnd_tmr knot_tmrdff_1
XTMR1 data1 clk sleep q_tmr1 vdd_tmr1 vss vgnd_tmr knot_tmrdff_1
SFOOTER_RDFF vgnd_rdff vss sleep 0 footer
SFOOTER_TMR vgnd_tmr vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* VGND, Q and every net of the cells that is not a port, a retention node or a sleep inverter output
* held at VDD from 40 to 180 ns
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e12
VFORCE force_on 0 pwl(0 0 40n 0 41n 1 180n 1 181n 0)
SVGND_RDFF vgnd_rdff high force_on 0 force
SVGND_TMR vgnd_tmr high force_on 0 force

* The unlabelled nets are named by their place in the present extraction. A switch on a net that the
* netlist lacks only makes a new net of its own, without a warning, so this list must follow the layout.
SRDFF0_Q q_rdff0 high force_on 0 force
SRDFF0_CLKB xrdff0.clkb high force_on 0 force
SRDFF0_MASTERHOLDN xrdff0.masterholdn high force_on 0 force
SRDFF0_MASTERHOLDP xrdff0.masterholdp high force_on 0 force
SRDFF0_MASTERIN xrdff0.masterin high force_on 0 force
SRDFF0_MASTEROUT xrdff0.masterout high force_on 0 force
SRDFF0_NET_11_345_0_36 xrdff0.net_11_345_0_36 high force_on 0 force
SRDFF0_NET_11_345_7_61 xrdff0.net_11_345_7_61 high force_on 0 force
SRDFF0_NET_12_785_0_36 xrdff0.net_12_785_0_36 high force_on 0 force
SRDFF0_NET_12_785_7_24 xrdff0.net_12_785_7_24 high force_on 0 force
SRDFF0_NET_14_225_0_36 xrdff0.net_14_225_0_36 high force_on 0 force
SRDFF0_NET_14_225_7_24 xrdff0.net_14_225_7_24 high force_on 0 force
SRDFF0_NET_9_905_0_36 xrdff0.net_9_905_0_36 high force_on 0 force
SRDFF0_NET_9_905_7_61 xrdff0.net_9_905_7_61 high force_on 0 force
SRDFF0_NODE3 xrdff0.node3 high force_on 0 force
SRDFF0_SLAVEOUT xrdff0.slaveout high force_on 0 force

SRDFF1_Q q_rdff1 high force_on 0 force
SRDFF1_CLKB xrdff1.clkb high force_on 0 force
SRDFF1_MASTERHOLDN xrdff1.masterholdn high force_on 0 force
SRDFF1_MASTERHOLDP xrdff1.masterholdp high force_on 0 force
SRDFF1_MASTERIN xrdff1.masterin high force_on 0 force
SRDFF1_MASTEROUT xrdff1.masterout high force_on 0 force
SRDFF1_NET_11_345_0_36 xrdff1.net_11_345_0_36 high force_on 0 force
SRDFF1_NET_11_345_7_61 xrdff1.net_11_345_7_61 high force_on 0 force
SRDFF1_NET_12_785_0_36 xrdff1.net_12_785_0_36 high force_on 0 force
SRDFF1_NET_12_785_7_24 xrdff1.net_12_785_7_24 high force_on 0 force
SRDFF1_NET_14_225_0_36 xrdff1.net_14_225_0_36 high force_on 0 force
SRDFF1_NET_14_225_7_24 xrdff1.net_14_225_7_24 high force_on 0 force
SRDFF1_NET_9_905_0_36 xrdff1.net_9_905_0_36 high force_on 0 force
SRDFF1_NET_9_905_7_61 xrdff1.net_9_905_7_61 high force_on 0 force
SRDFF1_NODE3 xrdff1.node3 high force_on 0 force
SRDFF1_SLAVEOUT xrdff1.slaveout high force_on 0 force

STMR0_Q q_tmr0 high force_on 0 force
STMR0_CLKBA xtmr0.clkba high force_on 0 force
STMR0_CLKBB xtmr0.clkbb high force_on 0 force
STMR0_CLKBC xtmr0.clkbc high force_on 0 force
STMR0_MASTERHOLDNA xtmr0.masterholdna high force_on 0 force
STMR0_MASTERHOLDNB xtmr0.masterholdnb high force_on 0 force
STMR0_MASTERHOLDNC xtmr0.masterholdnc high force_on 0 force
STMR0_MASTERHOLDPA xtmr0.masterholdpa high force_on 0 force
STMR0_MASTERHOLDPB xtmr0.masterholdpb high force_on 0 force
STMR0_MASTERHOLDPC xtmr0.masterholdpc high force_on 0 force
STMR0_MASTERINA xtmr0.masterina high force_on 0 force
STMR0_MASTERINB xtmr0.masterinb high force_on 0 force
STMR0_MASTERINC xtmr0.masterinc high force_on 0 force
STMR0_MASTEROUTA xtmr0.masterouta high force_on 0 force
STMR0_MASTEROUTB xtmr0.masteroutb high force_on 0 force
STMR0_MASTEROUTC xtmr0.masteroutc high force_on 0 force
STMR0_NET_13_265_0_36 xtmr0.net_13_265_0_36 high force_on 0 force
STMR0_NET_13_265_7_61 xtmr0.net_13_265_7_61 high force_on 0 force
STMR0_NET_14_705_0_36 xtmr0.net_14_705_0_36 high force_on 0 force
STMR0_NET_14_705_7_61 xtmr0.net_14_705_7_61 high force_on 0 force
STMR0_NET_28_145_0_36 xtmr0.net_28_145_0_36 high force_on 0 force
STMR0_NET_28_145_7_61 xtmr0.net_28_145_7_61 high force_on 0 force
STMR0_NET_29_585_0_36 xtmr0.net_29_585_0_36 high force_on 0 force
STMR0_NET_29_585_7_61 xtmr0.net_29_585_7_61 high force_on 0 force
STMR0_NET_43_985_0_36 xtmr0.net_43_985_0_36 high force_on 0 force
STMR0_NET_43_985_7_61 xtmr0.net_43_985_7_61 high force_on 0 force
STMR0_NET_45_425_0_36 xtmr0.net_45_425_0_36 high force_on 0 force
STMR0_NET_45_425_7_61 xtmr0.net_45_425_7_61 high force_on 0 force
STMR0_NET_52_145_0_36 xtmr0.net_52_145_0_36 high force_on 0 force
STMR0_NET_52_145_7_24 xtmr0.net_52_145_7_24 high force_on 0 force
STMR0_NET_53_585_0_36 xtmr0.net_53_585_0_36 high force_on 0 force
STMR0_NET_53_585_7_24 xtmr0.net_53_585_7_24 high force_on 0 force
STMR0_NODE3A xtmr0.node3a high force_on 0 force
STMR0_NODE3B xtmr0.node3b high force_on 0 force
STMR0_NODE3C xtmr0.node3c high force_on 0 force
STMR0_SLAVEOUTA xtmr0.slaveouta high force_on 0 force
STMR0_SLAVEOUTB xtmr0.slaveoutb high force_on 0 force
STMR0_SLAVEOUTC xtmr0.slaveoutc high force_on 0 force
STMR0_VOTEB xtmr0.voteb high force_on 0 force
STMR0_VOTEN1 xtmr0.voten1 high force_on 0 force
STMR0_VOTEN2 xtmr0.voten2 high force_on 0 force
STMR0_VOTEP1 xtmr0.votep1 high force_on 0 force
STMR0_VOTEP2 xtmr0.votep2 high force_on 0 force

STMR1_Q q_tmr1 high force_on 0 force
STMR1_CLKBA xtmr1.clkba high force_on 0 force
STMR1_CLKBB xtmr1.clkbb high force_on 0 force
STMR1_CLKBC xtmr1.clkbc high force_on 0 force
STMR1_MASTERHOLDNA xtmr1.masterholdna high force_on 0 force
STMR1_MASTERHOLDNB xtmr1.masterholdnb high force_on 0 force
STMR1_MASTERHOLDNC xtmr1.masterholdnc high force_on 0 force
STMR1_MASTERHOLDPA xtmr1.masterholdpa high force_on 0 force
STMR1_MASTERHOLDPB xtmr1.masterholdpb high force_on 0 force
STMR1_MASTERHOLDPC xtmr1.masterholdpc high force_on 0 force
STMR1_MASTERINA xtmr1.masterina high force_on 0 force
STMR1_MASTERINB xtmr1.masterinb high force_on 0 force
STMR1_MASTERINC xtmr1.masterinc high force_on 0 force
STMR1_MASTEROUTA xtmr1.masterouta high force_on 0 force
STMR1_MASTEROUTB xtmr1.masteroutb high force_on 0 force
STMR1_MASTEROUTC xtmr1.masteroutc high force_on 0 force
STMR1_NET_13_265_0_36 xtmr1.net_13_265_0_36 high force_on 0 force
STMR1_NET_13_265_7_61 xtmr1.net_13_265_7_61 high force_on 0 force
STMR1_NET_14_705_0_36 xtmr1.net_14_705_0_36 high force_on 0 force
STMR1_NET_14_705_7_61 xtmr1.net_14_705_7_61 high force_on 0 force
STMR1_NET_28_145_0_36 xtmr1.net_28_145_0_36 high force_on 0 force
STMR1_NET_28_145_7_61 xtmr1.net_28_145_7_61 high force_on 0 force
STMR1_NET_29_585_0_36 xtmr1.net_29_585_0_36 high force_on 0 force
STMR1_NET_29_585_7_61 xtmr1.net_29_585_7_61 high force_on 0 force
STMR1_NET_43_985_0_36 xtmr1.net_43_985_0_36 high force_on 0 force
STMR1_NET_43_985_7_61 xtmr1.net_43_985_7_61 high force_on 0 force
STMR1_NET_45_425_0_36 xtmr1.net_45_425_0_36 high force_on 0 force
STMR1_NET_45_425_7_61 xtmr1.net_45_425_7_61 high force_on 0 force
STMR1_NET_52_145_0_36 xtmr1.net_52_145_0_36 high force_on 0 force
STMR1_NET_52_145_7_24 xtmr1.net_52_145_7_24 high force_on 0 force
STMR1_NET_53_585_0_36 xtmr1.net_53_585_0_36 high force_on 0 force
STMR1_NET_53_585_7_24 xtmr1.net_53_585_7_24 high force_on 0 force
STMR1_NODE3A xtmr1.node3a high force_on 0 force
STMR1_NODE3B xtmr1.node3b high force_on 0 force
STMR1_NODE3C xtmr1.node3c high force_on 0 force
STMR1_SLAVEOUTA xtmr1.slaveouta high force_on 0 force
STMR1_SLAVEOUTB xtmr1.slaveoutb high force_on 0 force
STMR1_SLAVEOUTC xtmr1.slaveoutc high force_on 0 force
STMR1_VOTEB xtmr1.voteb high force_on 0 force
STMR1_VOTEN1 xtmr1.voten1 high force_on 0 force
STMR1_VOTEN2 xtmr1.voten2 high force_on 0 force
STMR1_VOTEP1 xtmr1.votep1 high force_on 0 force
STMR1_VOTEP2 xtmr1.votep2 high force_on 0 force

* The mean first with the bench's integration, gear with a largest step of 1 ns, which shows how
* much of a difference from the bench comes from the step.
.control
set num_threads=1
option method=gear
tran 100p 1.215u 0 1n
meas tran wake when v(sleep)=0.6 rise=1
let finish = wake + 1u
foreach supply rdff0 rdff1 tmr0 tmr1
  let charge = integ(-i(v$supply))
  meas tran charge_start find charge at=$&wake
  meas tran charge_end find charge at=$&finish
  let mean_na = (charge_end - charge_start) / 1u * 1e9
  echo "$supply, gear at 1 ns: wake mean $&mean_na nA"
end
destroy all
reset

* The deck's own run takes trapezoidal integration with a largest step of 10 ps. It resolves the
* spike of the footer switch, so a 10 ps grid for the windows loses nothing.
option method=trap
tran 10p 1.215u 0 10p
meas tran wake when v(sleep)=0.6 rise=1

* levels at the end, to show that each restore held its value
meas tran q_rdff0 find v(q_rdff0) at=1.21u
meas tran memory_rdff0 find v(xrdff0.memorynode2) at=1.21u
meas tran q_rdff1 find v(q_rdff1) at=1.21u
meas tran memory_rdff1 find v(xrdff1.memorynode2) at=1.21u
meas tran q_tmr0 find v(q_tmr0) at=1.21u
meas tran memory_tmr0a find v(xtmr0.memorynode2a) at=1.21u
meas tran memory_tmr0b find v(xtmr0.memorynode2b) at=1.21u
meas tran memory_tmr0c find v(xtmr0.memorynode2c) at=1.21u
meas tran q_tmr1 find v(q_tmr1) at=1.21u
meas tran memory_tmr1a find v(xtmr1.memorynode2a) at=1.21u
meas tran memory_tmr1b find v(xtmr1.memorynode2b) at=1.21u
meas tran memory_tmr1c find v(xtmr1.memorynode2c) at=1.21u

* grid points of the microsecond from the wake
let first = ceil(wake / 10p)
let last = first + 100000
let first_end = first + 100
let last_start = last - 100
set first = $&first
set last = $&last
set first_end = $&first_end
set last_start = $&last_start

* ngspice's meas integ is not used. It replaces the first sample after from by the value at from,
* and it takes Simpson's rule over equal steps. In a trial with 1 ns windows, a window that began
* just before the switch's spike lost more charge than the window held.
linearize i(vrdff0) i(vrdff1) i(vtmr0) i(vtmr1)
foreach supply rdff0 rdff1 tmr0 tmr1
  let charge = integ(-i(v$supply))
  let mean_na = (charge[$last] - charge[$first]) / 1u * 1e9
  let windows = charge[$first_end,$last] - charge[$first,$last_start]
  let peak_ua = vecmax(windows) / 1n * 1e6
  echo "$supply, trapezoidal at 10 ps: wake mean $&mean_na nA, peak $&peak_ua uA"
end
.endc
.end

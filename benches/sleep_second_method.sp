knot_rdff_1 wake and removal at tt by ngspice measures alone, to check the sleep bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param stored=0
.param edge=31p
.param clk_falls=10.1n
.param offset_ns=10
.param offset={offset_ns*1e-9}
.param sleep_at={clk_falls + 50p + offset - edge/2}
.param force_from=30n
.param force_until=60n
.param q_force=0
.param gated_force=1
.param wake_at=70n

VDD vdd 0 {vdd}
VSS vss 0 0
VHIGH high 0 {vdd}

* capture at 5 ns, CLK falls at 10 ns, D high from 15 ns
VCLK clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
VD d 0 pwl(0 {stored*vdd} 15n {stored*vdd} 15.1n {vdd})
VSLEEP sleep 0 pwl(0 {vdd} {sleep_at} {vdd} {sleep_at+edge} 0 {wake_at} 0 {wake_at+edge} {vdd})

XDUT d clk sleep q vdd vss vgnd knot_rdff_1
CQ q 0 0.3p
S1 vgnd vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* named gated nets held at VDD, or Q alone held at the complement of a stored 0
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e12
VGATED gated_on 0 pwl(0 0 {force_from} 0 {force_from+1n} {gated_force} {force_until} {gated_force} {force_until+1n} 0)
VQ q_on 0 pwl(0 0 {force_from} 0 {force_from+1n} {q_force} {wake_at} {q_force} {wake_at+100p} 0)
SG1 vgnd high gated_on 0 force
SG2 q high gated_on 0 force
SG3 xdut.node3 high gated_on 0 force
SG4 xdut.slaveout high gated_on 0 force
SG5 xdut.clkb high gated_on 0 force
SG6 xdut.masterin high gated_on 0 force
SG7 xdut.masterout high gated_on 0 force
SG8 xdut.masterholdn high gated_on 0 force
SQ q high q_on 0 force

.ic v(xdut.memorynode1)={stored*vdd} v(xdut.memorynode2)={(1-stored)*vdd}

.control
set num_threads=1

* wake: stored 0, Q held high until the wake, SLEEP rising to Q at 10 % of VDD
alterparam offset_ns=10
alterparam gated_force=0
alterparam q_force=1
alterparam force_from=40n
alterparam wake_at=200n
reset
tran 10p 260n 0 100p
meas tran wake_time_by_measure trig v(sleep) val=0.6 rise=1 targ v(q) val=0.12 fall=1 td=200n

* removal: stored 0, gated nets held high, offsets in 0.25 ns steps from -4.5 ns
alterparam gated_force=1
alterparam q_force=0
alterparam force_from=30n
alterparam wake_at=70n
set last_fail = -4.75
foreach offset -4.5 -4.25 -4 -3.75 -3.5 -3.25 -3 -2.75 -2.5 -2.25 -2 -1.75 -1.5 -1.25 -1 -0.75 -0.5 -0.25 0 0.25 0.5 0.75 1
  alterparam offset_ns=$offset
  reset
  tran 10p 110n 0 100p
  meas tran q_end find v(q) at=109n
  meas tran node3_end find v(xdut.node3) at=109n
  let kept = (q_end lt 0.12) * (node3_end gt 1.08)
  echo "offset $offset ns kept $&kept"
  if kept = 0
    set last_fail = $offset
  end
end
let removal_by_scan = $last_fail + 0.25
print removal_by_scan
.endc
.end

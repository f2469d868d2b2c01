knot_rdff_1 wake restore from SlaveOut low, traced, thin tt, thick tt, 1.08 V, -40 C

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp -40

.param vdd=1.08
.param stored=1
.param start=1
.param edge=100p
.param load=0.3p
.param capture_at=5n
.param sleep_at=20n
.param hold_from=40n
.param hold_until=180n
.param wake_at=200n
.param settle=60n
.param gated={(start==1)+(start==3)}
.param slaveout_low={start==3}
.param q_complement={start==2}

VDD vdd 0 {vdd}
VSS vss 0 0
VHIGH high 0 {vdd}
VQC qc 0 {(1-stored)*vdd}

* capture, then sleep with clk low and d high
VCLK clk 0 pwl(0 0 {capture_at} 0 {capture_at+100p} {vdd} {capture_at+5n} {vdd} {capture_at+5n+100p} 0)
VD d 0 pwl(0 {stored*vdd} {capture_at+10n} {stored*vdd} {capture_at+10n+100p} {vdd})
VSLEEP sleep 0 pwl(0 {vdd} {sleep_at} {vdd} {sleep_at+edge} 0 {wake_at} 0 {wake_at+edge} {vdd})

* cell, load and footer
XDUT d clk sleep q vdd vss vgnd knot_rdff_1
CQ q 0 {load}
S1 vgnd vss sleep 0 footer
.model footer sw vt={vdd/2} vh={vdd/12} ron=1 roff=1e12

* start states forced in sleep
VGATED gated_on 0 pwl(0 0 {hold_from} 0 {hold_from+1n} {gated} {hold_until} {gated} {hold_until+1n} 0)
VSLAVEOUT slaveout_on 0 pwl(0 0 {hold_from} 0 {hold_from+1n} {slaveout_low} {wake_at} {slaveout_low} {wake_at+100p} 0)
VQFORCE q_on 0 pwl(0 0 {hold_from} 0 {hold_from+1n} {q_complement} {wake_at} {q_complement} {wake_at+100p} 0)
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e12
SG1 vgnd high gated_on 0 force
SG2 xdut.clkb high gated_on 0 force
SG3 xdut.masterin high gated_on 0 force
SG4 xdut.masterout high gated_on 0 force
SG5 xdut.masterholdn high gated_on 0 force
SG6 xdut.node3 high gated_on 0 force
SG7 xdut.slavestackn1 high gated_on 0 force
SG8 xdut.slavestackn2 high gated_on 0 force
SG9 xdut.outputstackn1 high gated_on 0 force
SG10 xdut.outputstackn2 high gated_on 0 force
SG11 q high gated_on 0 force
SG12 xdut.slaveout high gated_on 0 force
SSL xdut.slaveout 0 slaveout_on 0 force
SQC q qc q_on 0 force

* retention cell at the complement
.ic v(xdut.memorynode1)={stored*vdd} v(xdut.memorynode2)={(1-stored)*vdd}

.control
set num_threads=1
foreach edge 100p 4.18n
  alterparam edge=$edge
  alterparam start=3
  alterparam stored=1
  reset
  tran 10p 260n 0 100p
  let rail = v(vdd)[0]
  let half = rail/2
  meas tran sleep_rises when v(sleep)=$&half rise=1
  meas tran sleep_b_falls when v(xdut.sleep_b)=$&half fall=1 from=199n
  meas tran sleep_d_rises when v(xdut.sleep_d)=$&half rise=1 from=199n
  meas tran slaveout_peak max v(xdut.slaveout) from=199n to=260n
  meas tran node3_low min v(xdut.node3) from=199n to=260n
  meas tran m2_low min v(xdut.memorynode2) from=199n to=260n
  meas tran m2_at_sleep_d find v(xdut.memorynode2) at=sleep_d_rises
  meas tran node3_at_sleep_d find v(xdut.node3) at=sleep_d_rises
  meas tran slaveout_at_sleep_d find v(xdut.slaveout) at=sleep_d_rises
  let sleep_d_delay = sleep_d_rises - sleep_rises
  echo "result edge=$edge sleep_d_delay=$&sleep_d_delay node3_at_sleep_d=$&node3_at_sleep_d slaveout_at_sleep_d=$&slaveout_at_sleep_d m2_at_sleep_d=$&m2_at_sleep_d slaveout_peak=$&slaveout_peak node3_low=$&node3_low m2_low=$&m2_low"
end
.endc
.end

knot_rdff_1 sleep and wake at tt, stored 1 and stored 0

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param stored=1
.param edge=100p
.param capture_at=5n
.param sleep_at=20n
.param wake_at=1.02u

VDD vdd 0 {vdd}
VSS vss 0 0

* capture, then sleep with clk low and d high
VCLK clk 0 pwl(0 0 {capture_at} 0 {capture_at+edge} {vdd} {capture_at+5n} {vdd} {capture_at+5n+edge} 0)
VD d 0 pwl(0 {stored*vdd} {capture_at+10n} {stored*vdd} {capture_at+10n+edge} {vdd})
VSLEEP sleep 0 pwl(0 {vdd} {sleep_at} {vdd} {sleep_at+edge} 0 {wake_at} 0 {wake_at+edge} {vdd})

* cell, load and footer
XDUT d clk sleep q vdd vss vgnd knot_rdff_1
CQ q 0 10f
S1 vgnd vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* retention cell at the complement
.ic v(xdut.memorynode1)={stored*vdd} v(xdut.memorynode2)={(1-stored)*vdd}

.control
set num_threads=1
foreach value 1 0
  alterparam stored=$value
  reset
  tran 10p 1.06u 0 200p

  let rail = v(vdd)[0]
  let half = rail/2
  let band = rail/10
  let final = $value*rail

  meas tran sleep_falls_stored$value when v(sleep)=$&half fall=1
  meas tran sleep_rises_stored$value when v(sleep)=$&half rise=1
  let falls = sleep_falls_stored$value
  let rises = sleep_rises_stored$value
  let before = falls - 200p
  let after = rises + 20n

  * levels
  meas tran memorynode2_before_sleep_stored$value find v(xdut.memorynode2) at=$&before
  meas tran q_after_wake_stored$value find v(q) at=$&after
  meas tran node3_after_wake_stored$value find v(xdut.node3) at=$&after
  meas tran slaveout_after_wake_stored$value find v(xdut.slaveout) at=$&after

  * delays
  meas tran clk_to_q_stored$value trig v(clk) val=$&half rise=1 targ v(q) val=$&half cross=1
  meas tran output_enable_time_stored$value trig v(sleep) val=$&half rise=1 targ v(xdut.sleep_d) val=$&half rise=1

  * Q may stay inside its band through a short sleep, and then the wake
  * time is zero because there is no last entry into the band to measure.
  let deviation = abs(v(q) - final)
  let outside = (time ge rises) * (deviation gt band)
  if vecmax(outside) > 0
    meas tran settled_stored$value when deviation=$&band fall=last from=$&rises
    let wake_time_stored$value = settled_stored$value - rises
  else
    let wake_time_stored$value = 0
  end
  print wake_time_stored$value
end
.endc
.end

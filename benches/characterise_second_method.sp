knot_rdff_1 disable delay and SLEEP energy at tt by ngspice measures alone, to check the characteriser

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param stored=0
.param load=23.4f
.param ramp={0.174n/0.6}
.param falls={10n + ramp/2}
.param rises={falls + ramp + 8n}

VDD vdd 0 {vdd}
VSS vss 0 0

* the stored value clocked in at 2 ns, then a sleep with 0.174 ns SLEEP edges
VCLK clk 0 pwl(0 0 1.9184n 0 2.0816n {vdd} 4.9184n {vdd} 5.0816n 0)
VD d 0 {stored*vdd}
VSLEEP sleep 0 pwl(0 {vdd} {falls-ramp/2} {vdd} {falls+ramp/2} 0 {rises-ramp/2} 0 {rises+ramp/2} {vdd})

XDUT d clk sleep q vdd vss vgnd knot_rdff_1
CQ q 0 {load}
S1 vgnd vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12
.option method=gear reltol=1e-3 trtol=0.15

.control
set num_threads=1
foreach value 0 1
  alterparam stored=$value
  alterparam load=23.4f
  reset
  tran 10p 30n 0 100p
  if $value = 0
    meas tran disable_rise trig v(sleep) val=0.6 fall=1 targ v(xdut.sleep_d) val=0.6 fall=1
  else
    meas tran disable_fall trig v(sleep) val=0.6 fall=1 targ v(xdut.sleep_b) val=0.6 rise=1
  end

  * SLEEP's own energy, with no load on Q, as the characteriser takes it
  alterparam load=0
  reset
  tran 10p 30n 0 100p
  * The charge comes from the running integral of the samples. meas integ would take the first sample
  * after from at the value at from and apply Simpson's rule over equal steps, which misreads a
  * current that changes sharply within a step.
  let charge = integ(i(vdd))
  meas tran quiet_start find charge at=9.0n
  meas tran quiet_end find charge at=9.9n
  meas tran fall_start find charge at=9.95n
  meas tran fall_end find charge at=18.09n
  meas tran rise_start find charge at=18.24n
  meas tran rise_end find charge at=26.48n
  let quiet = quiet_end - quiet_start
  let fall_charge = fall_end - fall_start
  let rise_charge = rise_end - rise_start
  let leak = -quiet / 0.9n
  let fall_fj = (-1.2 * fall_charge - 1.2 * leak * 8.14n) * 1e15
  let rise_fj = (-1.2 * rise_charge - 1.2 * leak * 8.24n) * 1e15
  echo "stored $value SLEEP fall energy $&fall_fj fJ, rise energy $&rise_fj fJ"
end
.endc
.end

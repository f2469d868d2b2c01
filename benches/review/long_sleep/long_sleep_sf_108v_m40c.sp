knot_rdff_1 long sleep without forced nodes, thin sf, thick sf, 1.08 V, -40 C

.lib cornerMOSlv.lib mos_sf
.lib cornerMOShv.lib mos_sf
.include dut.spice
.temp -40

* Trapezoidal integration flips the idle retention cell within a few
* microseconds of sleep at steps of 100 ns and more. Gear agrees with
* trapezoidal at 20 ns steps and stays stable at 1 us.
.option method=gear

.param vdd=1.08
.param stored=1
.param edge=100p
.param load=0.3p
.param capture_at=5n
.param sleep_at=20n
.param wake_at=1m

VDD vdd 0 {vdd}
VSS vss 0 0

* capture, then sleep with clk low and d high
VCLK clk 0 pwl(0 0 {capture_at} 0 {capture_at+100p} {vdd} {capture_at+5n} {vdd} {capture_at+5n+100p} 0)
VD d 0 pwl(0 {stored*vdd} {capture_at+10n} {stored*vdd} {capture_at+10n+100p} {vdd})
VSLEEP sleep 0 pwl(0 {vdd} {sleep_at} {vdd} {sleep_at+edge} 0 {wake_at} 0 {wake_at+edge} {vdd})

XDUT d clk sleep q vdd vss vgnd knot_rdff_1
CQ q 0 {load}
S1 vgnd vss sleep 0 footer
.model footer sw vt={vdd/2} vh={vdd/12} ron=1 roff=1e12

.ic v(xdut.memorynode1)={stored*vdd} v(xdut.memorynode2)={(1-stored)*vdd}

.control
set num_threads=1
foreach edge 100p 4.18n
  foreach value 1 0
    alterparam edge=$edge
    alterparam stored=$value
    reset
    let wake = 1m
    let stop = wake + 60e-9
    let largest = 100e-9
    tran 10p $&stop 0 $&largest
    let rail = v(vdd)[0]
    let band = rail/10
    let final = $value*rail
    let before = wake - 1e-9
    meas tran slaveout_low min v(xdut.slaveout) from=30n to=$&before
    meas tran slaveout_at_wake find v(xdut.slaveout) at=$&before
    meas tran node3_at_wake find v(xdut.node3) at=$&before
    meas tran vgnd_at_wake find v(vgnd) at=$&before
    meas tran q_at_wake find v(q) at=$&before
    let last = length(time) - 1
    let q_end = v(q)[last]
    let node3_end = v(xdut.node3)[last]
    let m2_end = v(xdut.memorynode2)[last]
    let pass = (abs(q_end - final) lt band) * (abs(node3_end - (rail - final)) lt band) * (abs(m2_end - final) lt band)
    echo "result edge=$edge stored=$value pass=$&pass slaveout_low=$&slaveout_low slaveout_at_wake=$&slaveout_at_wake node3_at_wake=$&node3_at_wake vgnd_at_wake=$&vgnd_at_wake q_at_wake=$&q_at_wake"
  end
end
.endc
.end

knot_tmrdff_1 least time that a struck node must be held at the other rail to flip its copy at tt, to check the seu bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param stored=0
.param hold=10p
.param master=1
.param retention=0

VDD vdd 0 {vdd}
VSS vss 0 0
VSLEEP sleep 0 {vdd}
VD d 0 {stored*vdd}

* the bench's clock, capture at 2 ns, CLK low from 7 ns, the next rising edge at 20 ns
VCLK clk 0 pwl(0 0 1.95n 0 2.05n {vdd} 6.95n {vdd} 7.05n 0 19.95n 0 20.05n {vdd})

XDUT d clk sleep q vdd vss vgnd knot_tmrdff_1
CQ q 0 0.3p
S1 vgnd vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* MasterInA at 4.5 ns or MemoryNode2A at 9 ns, the bench's strike times, pulled to the other rail
* through 10 ohm for the time hold between the 50 % points of 1 ps edges
VOTHER other 0 {(1-stored)*vdd}
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e12
VMASTER_ON master_on 0 pwl(0 0 {4.5n-0.5p} 0 {4.5n+0.5p} {master} {4.5n+hold-0.5p} {master} {4.5n+hold+0.5p} 0)
VRETENTION_ON retention_on 0 pwl(0 0 {9n-0.5p} 0 {9n+0.5p} {retention} {9n+hold-0.5p} {retention} {9n+hold+0.5p} 0)
SMASTER xdut.masterina other master_on 0 force
SRETENTION xdut.memorynode2a other retention_on 0 force

.ic v(q)={stored*vdd}
+ v(xdut.memorynode2a)={stored*vdd} v(xdut.memorynode1a)={(1-stored)*vdd}
+ v(xdut.memorynode2b)={stored*vdd} v(xdut.memorynode1b)={(1-stored)*vdd}
+ v(xdut.memorynode2c)={stored*vdd} v(xdut.memorynode1c)={(1-stored)*vdd}

.control
set num_threads=1
foreach value 0 1
  alterparam stored=$value

  * master node, CLK high
  alterparam master=1
  alterparam retention=0
  foreach time 2p 3p 4p 5p 6p 8p 10p 15p 20p
    alterparam hold=$time
    reset
    tran 5p 20.5n 0 20p
    meas tran slaveout find v(xdut.slaveouta) at=19.75n
    let flipped = abs(slaveout - (1 - $value) * 1.2) lt 0.12
    echo "stored $value master hold $time slaveouta $&slaveout V flipped $&flipped"
  end

  * retention node, CLK low, judged as the bench judges 0.2 ns before the next rising edge
  alterparam master=0
  alterparam retention=1
  foreach time 0.25n 0.5n 0.75n 1n 1.25n 1.5n 1.75n 2n 2.25n 2.5n
    alterparam hold=$time
    reset
    tran 5p 20.5n 0 20p
    let release = 9e-9 + $time
    meas tran memorynode1 find v(xdut.memorynode1a) at=$&release
    meas tran slaveout find v(xdut.slaveouta) at=19.75n
    let flipped = abs(slaveout - (1 - $value) * 1.2) lt 0.12
    echo "stored $value retention hold $time memorynode1a at release $&memorynode1 V slaveouta $&slaveout V flipped $&flipped"
  end
end
.endc
.end

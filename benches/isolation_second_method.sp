knot_rdff_1 isolation current at tt by a transient through the sleep entry, to check the isolation bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice

.param vdd=1.2
.param stored=0

VDD vdd 0 {vdd}
VSS vss 0 0

* capture at 5 ns, CLK falls at 10 ns and stays low, SLEEP falls at 20 ns
VCLK clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
VD d 0 {stored*vdd}
VSLEEP sleep 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)

XDUT d clk sleep q vdd vss vgnd knot_rdff_1
S1 vgnd vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* from 30 ns, Node3 forced to the rail opposite MemoryNode1 (the complement of the stored
* value) and SlaveOut to the rail opposite MemoryNode2
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e12
VFORCE force_on 0 pwl(0 0 30n 0 31n 1)
VNODE3 node3_level 0 {stored*vdd}
VSLAVEOUT slaveout_level 0 {(1-stored)*vdd}
SNODE3 xdut.node3 node3_level force_on 0 force
SSLAVEOUT xdut.slaveout slaveout_level force_on 0 force

* The currents are femtoamperes at 25 C. With ngspice's default abstol of 1 pA the transient
* stops converging well above them and read four times too high, so the tolerances are tightened.
.option abstol=1e-16 reltol=1e-5

.control
set num_threads=1
foreach temperature 25 110
  foreach value 0 1
    alterparam stored=$value
    reset
    option temp=$temperature
    tran 100p 300n 0 1n
    meas tran memorynode1_end find v(xdut.memorynode1) at=300n
    meas tran memorynode2_end find v(xdut.memorynode2) at=300n
    meas tran n1_current avg i(v.xdut.vammeter_n1) from=200n to=300n
    meas tran n2_current avg i(v.xdut.vammeter_n2) from=200n to=300n
    let n1_pa = abs(n1_current) * 1e12
    let n2_pa = abs(n2_current) * 1e12
    echo "temp $temperature C stored $value memorynode1 $&memorynode1_end V memorynode2 $&memorynode2_end V"
    echo "temp $temperature C stored $value n1 $&n1_pa pA n2 $&n2_pa pA"
  end
end
.endc
.end

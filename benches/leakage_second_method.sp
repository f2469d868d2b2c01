knot_rdff_1 standby power by a long transient into sleep, to check the leakage bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2

* one cell per stored value, each on its own supplies
VVDD0 vdd0 0 {vdd}
VVDD1 vdd1 0 {vdd}
VSS vss 0 0

* capture at 1 ns, CLK low from 3 ns, D high from 5 ns, SLEEP falls at 10 ns
VCLK clk 0 pwl(0 0 1n 0 1.1n {vdd} 3n {vdd} 3.1n 0)
VD0 d0 0 pwl(0 0 5n 0 5.1n {vdd})
VD1 d1 0 {vdd}
VSLEEP sleep 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)

XSTORED0 d0 clk sleep q0 vdd0 vss vgnd0 knot_rdff_1
XSTORED1 d1 clk sleep q1 vdd1 vss vgnd1 knot_rdff_1

* The footer switch opens to 1e18 ohm. Its usual 1e12 ohm would carry about 1 pA from VGND at 1.1 V,
* about 4 % of the cell's standby power at 25 C.
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e18
S0 vgnd0 vss sleep 0 footer
S1 vgnd1 vss sleep 0 footer

* VGND charges through leakage alone over about a millisecond
.option method=gear

.control
set num_threads=1
foreach celsius 25 110
  option temp=$celsius
  tran 1n 20m 0 20u
  let power0 = -v(vdd0)*i(vvdd0) - v(d0)*i(vd0)
  let power1 = -v(vdd1)*i(vvdd1) - v(d1)*i(vd1)
  meas tran stored0_pw_at_1ms avg power0 from=0.9m to=1m
  meas tran stored0_pw_at_20ms avg power0 from=19.9m to=20m
  meas tran stored1_pw_at_1ms avg power1 from=0.9m to=1m
  meas tran stored1_pw_at_20ms avg power1 from=19.9m to=20m
  meas tran vgnd_stored0 find v(vgnd0) at=20m
  meas tran vgnd_stored1 find v(vgnd1) at=20m
  meas tran memorynode2_stored0 find v(xstored0.memorynode2) at=20m
  meas tran memorynode2_stored1 find v(xstored1.memorynode2) at=20m
  echo "at $celsius C, in pW:"
  print stored0_pw_at_1ms*1e12 stored0_pw_at_20ms*1e12 stored1_pw_at_1ms*1e12 stored1_pw_at_20ms*1e12
end
.endc
.end

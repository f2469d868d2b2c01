knot_rdff_1 capacitance of Q in sleep at tt from the slope under a forced current, to check the characteriser

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param stored=0
.param force=2u
.param sign={1 - 2*stored}

VDD vdd 0 {vdd}
VSS vss 0 0

* the stored value clocked in at 2 ns, SLEEP falls at 8 ns and the output stage is cut long before 38 ns
VCLK clk 0 pwl(0 0 1.9184n 0 2.0816n {vdd} 4.9184n {vdd} 5.0816n 0)
VD d 0 {stored*vdd}
VSLEEP sleep 0 pwl(0 {vdd} 7.9n {vdd} 8.1n 0)

XDUT d clk sleep q vdd vss vgnd knot_rdff_1
S1 vgnd vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* Q pushed away from the stored rail by the forced current from 38 ns and back from 44 ns. The
* characteriser drives Q with a voltage ramp and takes the charge over the swing, so the slope under a
* known current is a method of its own.
IFORCE 0 q pwl(0 0 38n 0 38.01n {sign*force} 43n {sign*force} 43.01n 0 44n 0 44.01n {-sign*force} 49n {-sign*force} 49.01n 0)
.option method=trap

.control
set num_threads=1
foreach value 0 1
  alterparam stored=$value
  reset
  tran 10p 52n 0 10p
  meas tran cut_b find v(xdut.sleep_b) at=37.5n
  meas tran cut_d find v(xdut.sleep_d) at=37.5n
  if cut_b < 1.08 or cut_d > 0.12
    echo "error: the output stage is not cut when the current starts"
  end
  meas tran q_start find v(q) at=37.5n
  meas tran q_turn find v(q) at=43.5n
  if $value = 0
    meas tran up trig v(q) val=0.24 rise=1 td=38n targ v(q) val=0.96 rise=1 td=38n
    meas tran down trig v(q) val=0.96 fall=1 td=44n targ v(q) val=0.24 fall=1 td=44n
  else
    meas tran down trig v(q) val=0.96 fall=1 td=38n targ v(q) val=0.24 fall=1 td=38n
    meas tran up trig v(q) val=0.24 rise=1 td=44n targ v(q) val=0.96 rise=1 td=44n
  end
  let up_ff = 2u * up / 0.72 * 1e15
  let down_ff = 2u * down / 0.72 * 1e15
  echo "stored $value SLEEP_B $&cut_b V, SLEEP_D $&cut_d V, Q $&q_start V then $&q_turn V, Q capacitance rising $&up_ff fF, falling $&down_ff fF"
end
.endc
.end

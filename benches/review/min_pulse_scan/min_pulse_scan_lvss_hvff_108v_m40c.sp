knot_rdff_1 CLK-high pulse scan at a 4.18 ns edge, data 1, thin ss, thick ff, 1.08 V, -40 C

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ff
.include dut.spice
.temp -40

.param vdd=1.08
.param data=1
.param edge=100p
.param width=20n
.param load=0.3p
.param first_at=1n
.param data_at=25n
.param test_at=40n

VDD vdd 0 {vdd}
VSS vss 0 0
VSLEEP sleep 0 {vdd}

* first pulse writes the old value, the second pulse of the given width writes the new one
* A pulse narrower than its edges is a triangle that keeps the width at half the supply.
.param rise_end={min(edge, (edge+width)/2)}
.param fall_start={max(width, rise_end+1p)}
VCLK clk 0 pwl(0 0 {first_at} 0 {first_at+edge} {vdd} {first_at+15n} {vdd} {first_at+15n+edge} 0
+ {test_at} 0 {test_at+rise_end} {vdd*rise_end/edge} {test_at+fall_start} {vdd*rise_end/edge} {test_at+width+edge} 0)
VD d 0 pwl(0 {(1-data)*vdd} {data_at} {(1-data)*vdd} {data_at+100p} {data*vdd})

XDUT d clk sleep q vdd vss vgnd knot_rdff_1
CQ q 0 {load}
S1 vgnd vss sleep 0 footer
.model footer sw vt={vdd/2} vh={vdd/12} ron=1 roff=1e12

.ic v(xdut.memorynode1)={data*vdd} v(xdut.memorynode2)={(1-data)*vdd}

.control
set num_threads=1
alterparam edge=4.18n
alterparam data=1
let width = 5e-12
repeat 41
  alterparam width=$&width
  reset
  let stop = 40e-9 + width + 4.18e-9 + 40e-9
  tran 10p $&stop 0 100p
  let rail = v(vdd)[0]
  let last = length(time) - 1
  let m2_end = v(xdut.memorynode2)[last]
  let q_end = v(q)[last]
  let ok = (abs(m2_end - rail) lt rail/10) * (abs(q_end - rail) lt rail/10)
  meas tran clk_peak max v(clk) from=39n
  echo "result width=$&width ok=$&ok clk_peak=$&clk_peak"
  let width = width + 50e-12
end
.endc
.end

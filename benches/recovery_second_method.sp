knot_rdff_1 recovery at tt by an offset scan, to check the characteriser's search

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param stored=0
.param edge=31p
.param wake_at=60n
.param offset_ns=0
.param clk_at={wake_at + edge/2 + offset_ns*1e-9}

VDD vdd 0 {vdd}
VSS vss 0 0

* the stored value clocked in at 2 ns, then D the complement, a 40 ns sleep, CLK rising near the wake
VCLK clk 0 pwl(0 0 2n 0 2.1n {vdd} 5n {vdd} 5.1n 0 {clk_at-50p} 0 {clk_at+50p} {vdd})
VD d 0 pwl(0 {stored*vdd} 8n {stored*vdd} 8.1n {(1-stored)*vdd})
VSLEEP sleep 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 {wake_at} 0 {wake_at+edge} {vdd})

XDUT d clk sleep q vdd vss vgnd knot_rdff_1
CQ q 0 0.3p
S1 vgnd vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
foreach value 0 1
  alterparam stored=$value
  set last_fail = -0.75
  foreach offset -0.5 -0.25 -0.1 0 0.1 0.25
    alterparam offset_ns=$offset
    reset
    tran 10p 80n 0 100p
    meas tran q_end find v(q) at=79n
    meas tran memory_end find v(xdut.memorynode2) at=79n
    if $value = 0
      let taken = (q_end gt 1.08) * (memory_end gt 1.08)
    else
      let taken = (q_end lt 0.12) * (memory_end lt 0.12)
    end
    echo "stored $value offset $offset ns taken $&taken"
    if taken = 0
      set last_fail = $offset
    end
  end
  echo "stored $value recovery by scan above $last_fail ns"
end
.endc
.end

knot_rdff_1 setup at ss by a scan of setup offsets, to check the setup bench

.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.include dut.spice
.temp 125

.param vdd=1.08
.param ramp={0.0186n/0.6}
.param earlier_at=2n
.param earlier_fall=4n
.param tested_at=7n
.param tested_fall=12n
.param setup_ns=0.1
.param data_at={tested_at - setup_ns*1n}

VDD vdd 0 {vdd}
VSS vss 0 0
VSLEEP sleep 0 {vdd}

* the earlier edge 5 ns before the edge under test
VCLK clk 0 pwl(0 0 {earlier_at-ramp/2} 0 {earlier_at+ramp/2} {vdd} {earlier_fall-ramp/2} {vdd} {earlier_fall+ramp/2} 0
+ {tested_at-ramp/2} 0 {tested_at+ramp/2} {vdd} {tested_fall-ramp/2} {vdd} {tested_fall+ramp/2} 0)

* D of both instances moves at the setup before CLK
VD_RISE d_rise 0 pwl(0 0 {data_at-ramp/2} 0 {data_at+ramp/2} {vdd})
VD_FALL d_fall 0 pwl(0 {vdd} {data_at-ramp/2} {vdd} {data_at+ramp/2} 0)

XRISE d_rise clk sleep q_rise vdd vss vgnd_rise knot_rdff_1
XFALL d_fall clk sleep q_fall vdd vss vgnd_fall knot_rdff_1
SFOOTER_RISE vgnd_rise vss sleep 0 footer
SFOOTER_FALL vgnd_fall vss sleep 0 footer
.model footer sw vt=0.6 vh=0.1 ron=1 roff=1e12

* Each instance is released at the new value, so that a pass cannot come from the operating point and
* the earlier edge has to write the old value.
.ic v(q_rise)=1.08 v(xrise.memorynode2)=1.08 v(xrise.slaveout)=1.08 v(xrise.memorynode1)=0 v(xrise.node3)=0
.ic v(q_fall)=0 v(xfall.memorynode2)=0 v(xfall.slaveout)=0 v(xfall.memorynode1)=1.08 v(xfall.node3)=1.08

* The bench writes the old value by an earlier CLK edge 10 ns before the edge under test and judges
* at its end on gear integration with a largest step of 1 ns. This scan writes it 5 ns before, judges
* 20 ns after the edge under test on trapezoidal integration with a largest step of 10 ps, and moves D
* over a range of setups. Four setups of the scan are ss Liberty values at these slews. The files that
* the characteriser wrote from initial conditions alone gave 0.0478438 ns for D falling and 0.119609 ns
* for D rising, and those written from a state that a clock edge has written give 0.0717656 and
* 0.143531 ns.
.option method=trap

.control
set num_threads=1
set rise_least = none
set fall_least = none
set rise_found = 0
set fall_found = 0
set rise_lost = none
set fall_lost = none
foreach setup 0.02 0.03 0.04 0.0478438 0.05 0.06 0.07 0.0717656 0.08 0.09 0.10 0.11 0.119609 0.12 0.13 0.14 0.143531 0.15 0.16
  alterparam setup_ns=$setup
  reset
  tran 10p 28n 0 10p

  * old value in place when D starts to move
  let moves = 7n - $setup * 1n - 0.0186n / 0.6 / 2
  meas tran q_rise_before find v(q_rise) at=$&moves
  meas tran memory_rise_before find v(xrise.memorynode2) at=$&moves
  meas tran q_fall_before find v(q_fall) at=$&moves
  meas tran memory_fall_before find v(xfall.memorynode2) at=$&moves
  let written = (q_rise_before lt 0.108) * (memory_rise_before lt 0.108) * (q_fall_before gt 0.972) * (memory_fall_before gt 0.972)

  * benches/run_deck.sh fails a run whose log holds the word error
  if written eq 0
    echo "error: the earlier edge did not write the old value at setup $setup ns"
  end

  * new value 20 ns after the edge under test
  meas tran q_rise_end find v(q_rise) at=27n
  meas tran memory_rise_end find v(xrise.memorynode2) at=27n
  meas tran q_fall_end find v(q_fall) at=27n
  meas tran memory_fall_end find v(xfall.memorynode2) at=27n
  let rise = (q_rise_end gt 0.972) * (memory_rise_end gt 0.972)
  let fall = (q_fall_end lt 0.108) * (memory_fall_end lt 0.108)

  set rise_word = lost
  if rise eq 1
    set rise_word = captured
    if $rise_found = 0
      set rise_least = $setup
      set rise_found = 1
    end
  else
    set rise_lost = $setup
  end
  set fall_word = lost
  if fall eq 1
    set fall_word = captured
    if $fall_found = 0
      set fall_least = $setup
      set fall_found = 1
    end
  else
    set fall_lost = $setup
  end
  echo "setup $setup ns: D rise $rise_word, D fall $fall_word"
end
echo "D rise: least setup that captured $rise_least ns, largest that lost $rise_lost ns"
echo "D fall: least setup that captured $fall_least ns, largest that lost $fall_lost ns"
.endc

* This deck checks whether knot_rdff_1 at ss takes a new D at a given setup before CLK once an
* earlier edge has written the old value. In the run, D rising was lost up to 0.12 ns and captured
* from 0.13 ns, and D falling was lost up to 0.05 ns and captured from 0.06 ns. The older Liberty
* setups were lost and the present ones captured.
.end

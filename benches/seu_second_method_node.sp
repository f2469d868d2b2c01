knot_tmrdff_1 capacitance, restoring current and switching point of the struck nodes at tt, to check the seu bench

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

.param vdd=1.2
.param stored=0

VDD vdd 0 {vdd}
VSS vss 0 0
VSLEEP sleep 0 {vdd}
VD d 0 {stored*vdd}
VHIGH clk_high 0 {vdd}
VLOW clk_low 0 0

* SLEEP stays high, so the fixture's switch is replaced by its 1 ohm on-resistance. With the switch,
* some operating points before an AC analysis came out with it open and added VGND's capacitance.
RFOOTER vgnd vss 1

* master node with CLK high: one copy with the loop closed for the switching point, one with
* MasterOutA held at its rail, so that the feedback stack stays fully on as it does early in a strike
XMASTER_LOOP d clk_high sleep q_master_loop vdd vss vgnd knot_tmrdff_1
XMASTER_HELD d clk_high sleep q_master_held vdd vss vgnd knot_tmrdff_1
VMASTER_LOOP xmaster_loop.masterina 0 {stored*vdd}
VMASTER_HELD xmaster_held.masterina 0 dc {stored*vdd} ac 1
VMASTER_OUT xmaster_held.masterouta 0 {(1-stored)*vdd}

* retention node with CLK low: MemoryNode1A and MemoryFeedbackA held at their rails stop Ifr and
* Ifb from turning, and SlaveOutA stays driven by Is through Node3A and N1
XRETENTION_LOOP d clk_low sleep q_retention_loop vdd vss vgnd knot_tmrdff_1
XRETENTION_HELD d clk_low sleep q_retention_held vdd vss vgnd knot_tmrdff_1
VRETENTION_LOOP xretention_loop.memorynode2a 0 {stored*vdd}
VRETENTION_HELD xretention_held.memorynode2a 0 dc {stored*vdd} ac 1
VRETENTION_ONE xretention_held.memorynode1a 0 {(1-stored)*vdd}
VRETENTION_FEEDBACK xretention_held.memoryfeedbacka 0 {(1-stored)*vdd}

* copies B and C are latches left to themselves, and the operating point needs a start in their state
.nodeset v(xmaster_loop.masterinb)={stored*vdd} v(xmaster_loop.masterinc)={stored*vdd}
.nodeset v(xmaster_held.masterinb)={stored*vdd} v(xmaster_held.masterinc)={stored*vdd}
.nodeset v(xretention_loop.memorynode2b)={stored*vdd} v(xretention_loop.memorynode2c)={stored*vdd}
.nodeset v(xretention_held.memorynode2b)={stored*vdd} v(xretention_held.memorynode2c)={stored*vdd}

.control
set num_threads=1

* switching points, in = out of IM and of Ifb with the loop closed
dc VMASTER_LOOP 0 1.2 1m
meas dc switch_master when v(xmaster_loop.masterouta)=v(xmaster_loop.masterina)
set master_switch = "$&switch_master"
dc VRETENTION_LOOP 0 1.2 1m
meas dc switch_retention when v(xretention_loop.memoryfeedbacka)=v(xretention_loop.memorynode2a)
set retention_switch = "$&switch_retention"

foreach value 0 1
  alterparam stored=$value
  reset

  * restoring current against the node's level, positive towards the held rail
  dc VMASTER_HELD 0 1.2 10m
  let restoring_ua = (2 * $value - 1) * i(VMASTER_HELD) * 1e6
  meas dc master_restoring_at_switch find restoring_ua at=$master_switch
  foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
    meas dc restoring_at find restoring_ua at=$level
    echo "stored $value level $level V master restoring $&restoring_at uA"
  end
  dc VRETENTION_HELD 0 1.2 10m
  let restoring_ua = (2 * $value - 1) * i(VRETENTION_HELD) * 1e6
  meas dc retention_restoring_at_switch find restoring_ua at=$retention_switch
  foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
    meas dc restoring_at find restoring_ua at=$level
    echo "stored $value level $level V retention restoring $&restoring_at uA"
  end

  * small-signal capacitance at 1 GHz along the swing
  foreach level 0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2
    alter VMASTER_HELD dc = $level
    alter VRETENTION_HELD dc = $level
    ac lin 1 1g 1g
    let master_ff = -imag(i(VMASTER_HELD)) / (2 * pi * 1g) * 1e15
    let retention_ff = -imag(i(VRETENTION_HELD)) / (2 * pi * 1g) * 1e15
    echo "stored $value level $level V capacitance master $&master_ff fF retention $&retention_ff fF"
  end
end
.endc
.end

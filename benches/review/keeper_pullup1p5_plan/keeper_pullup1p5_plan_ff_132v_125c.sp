knot_rdff_1 wake restore, thin ff, thick ff, 1.32 V, 125 C

.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.include dut.spice
.temp 125

.param vdd=1.32
.param stored=1
.param start=1
.param edge=100p
.param load=0.3p
.param capture_at=5n
.param sleep_at=20n
.param hold_from=40n
.param hold_until=180n
.param wake_at=200n
.param settle=60n
.param gated={(start==1)+(start==3)}
.param slaveout_low={start==3}
.param q_complement={start==2}

VDD vdd 0 {vdd}
VSS vss 0 0
VHIGH high 0 {vdd}
VQC qc 0 {(1-stored)*vdd}

* capture, then sleep with clk low and d high
VCLK clk 0 pwl(0 0 {capture_at} 0 {capture_at+100p} {vdd} {capture_at+5n} {vdd} {capture_at+5n+100p} 0)
VD d 0 pwl(0 {stored*vdd} {capture_at+10n} {stored*vdd} {capture_at+10n+100p} {vdd})
VSLEEP sleep 0 pwl(0 {vdd} {sleep_at} {vdd} {sleep_at+edge} 0 {wake_at} 0 {wake_at+edge} {vdd})

* cell, load and footer
XDUT d clk sleep q vdd vss vgnd knot_rdff_1
CQ q 0 {load}
S1 vgnd vss sleep 0 footer
.model footer sw vt={vdd/2} vh={vdd/12} ron=1 roff=1e12

* start states forced in sleep
VGATED gated_on 0 pwl(0 0 {hold_from} 0 {hold_from+1n} {gated} {hold_until} {gated} {hold_until+1n} 0)
VSLAVEOUT slaveout_on 0 pwl(0 0 {hold_from} 0 {hold_from+1n} {slaveout_low} {wake_at} {slaveout_low} {wake_at+100p} 0)
VQFORCE q_on 0 pwl(0 0 {hold_from} 0 {hold_from+1n} {q_complement} {wake_at} {q_complement} {wake_at+100p} 0)
.model force sw vt=0.5 vh=0.1 ron=10 roff=1e12
SG1 vgnd high gated_on 0 force
SG2 xdut.clkb high gated_on 0 force
SG3 xdut.masterin high gated_on 0 force
SG4 xdut.masterout high gated_on 0 force
SG5 xdut.masterholdn high gated_on 0 force
SG6 xdut.node3 high gated_on 0 force
SG7 xdut.slavestackn1 high gated_on 0 force
SG8 xdut.slavestackn2 high gated_on 0 force
SG9 xdut.outputstackn1 high gated_on 0 force
SG10 xdut.outputstackn2 high gated_on 0 force
SG11 q high gated_on 0 force
SG12 xdut.slaveout high gated_on 0 force
SSL xdut.slaveout 0 slaveout_on 0 force
SQC q qc q_on 0 force

* retention cell at the complement
.ic v(xdut.memorynode1)={stored*vdd} v(xdut.memorynode2)={(1-stored)*vdd}

.control
set num_threads=1
foreach edge 100p 4.18n
  foreach start 3
    foreach value 1 0
      if $start = 3
        if $value = 0
          continue
        end
      end
      alterparam edge=$edge
      alterparam start=$start
      alterparam stored=$value
      reset
      tran 10p 260n 0 100p

      let rail = v(vdd)[0]
      let band = rail/10
      let final = $value*rail
      let before = 19n
      let wake = 200n
      let after = 260n

      meas tran m2_before find v(xdut.memorynode2) at=$&before
      meas tran q_end find v(q) at=$&after
      meas tran node3_end find v(xdut.node3) at=$&after
      meas tran slaveout_end find v(xdut.slaveout) at=$&after
      meas tran m2_end find v(xdut.memorynode2) at=$&after
      meas tran m2_low min v(xdut.memorynode2) from=$&wake to=$&after
      meas tran m2_high max v(xdut.memorynode2) from=$&wake to=$&after
      meas tran node3_high max v(xdut.node3) from=$&wake to=$&after
      let half = rail/2
      meas tran sleep_rises when v(sleep)=$&half rise=1

      * Q may stay inside its band through the wake, and then there is no
      * last entry into the band and the wake time is zero. A Q that ends
      * outside the band gets a wake time of -1.
      let q_ok = abs(q_end - final) lt band
      let deviation = abs(v(q) - final)
      let outside = (time ge sleep_rises) * (deviation gt band)
      let wake_time = 0
      if q_ok = 0
        let wake_time = -1
      else
        if vecmax(outside) > 0
          meas tran settled when deviation=$&band fall=last from=$&sleep_rises
          let wake_time = settled - sleep_rises
        end
      end

      let node3_ok = abs(node3_end - (rail - final)) lt band
      let m2_ok = abs(m2_end - final) lt band
      let captured = abs(m2_before - final) lt band
      let pass = q_ok * node3_ok * m2_ok * captured
      if $value = 1
        let m2_worst = m2_low
      else
        let m2_worst = m2_high
      end
      echo "result edge=$edge start=$start stored=$value pass=$&pass m2_before=$&m2_before m2_worst=$&m2_worst m2_end=$&m2_end node3_end=$&node3_end q_end=$&q_end slaveout_end=$&slaveout_end wake_time=$&wake_time"
    end
  end
end
.endc
.end

knot_rdff_1 keeper against N1 and the Is threshold, thin ff, thick ss, 1.20 V, 25 C

.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ss
.temp 25

.param vdd=1.20

VDD vdd 0 {vdd}
VSS vss 0 0

* Is with both sleep devices on
XN1A out in sa vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2A sa vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN1B out in sb vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XN2B sb vdd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XP1A out in pa vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XP2A pa vss vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XP1B out in pb vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
XP2B pb vss vdd vdd sg13_lv_pmos w=0.75u l=0.13u ng=1
VIN in 0 0

* keeper fully on against N1 passing a 0, drawn and planned keepers
XKD node3_drawn vss vdd vdd sg13_lv_pmos w=0.3u l=2.0u ng=1
XN1D node3_drawn vdd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1
XKP node3_plan vss vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1
XN1P node3_plan vdd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1

* keeper currents at half the supply
VKD kd 0 {vdd/2}
XKDI kd vss vdd vdd sg13_lv_pmos w=0.3u l=2.0u ng=1
VKP kp 0 {vdd/2}
XKPI kp vss vdd vdd sg13_lv_pmos w=0.15u l=1.0u ng=1

.control
set num_threads=1
op
let level_drawn = v(node3_drawn)
let level_plan = v(node3_plan)
let current_drawn = i(VKD)
let current_plan = i(VKP)
dc VIN 0 $&op1.v(vdd) 1m
let gap = v(out) - v(in)
meas dc threshold when gap=0
let margin_drawn = threshold - op1.level_drawn
let margin_plan = threshold - op1.level_plan
let ratio = op1.current_drawn / op1.current_plan
echo "result threshold=$&threshold level_drawn=$&op1.level_drawn level_plan=$&op1.level_plan margin_drawn=$&margin_drawn margin_plan=$&margin_plan keeper_current_drawn=$&op1.current_drawn keeper_current_plan=$&op1.current_plan ratio=$&ratio"
.endc
.end

knot_footer_w8 on-resistance and off leakage at tt on the schematic device, to check the footer bench

.lib cornerMOShv.lib mos_tt
.include dut.spice
.temp 25

VDD vdd 0 1.2
VSS vss 0 0
VSLEEP sleep 0 1.2
VVGND vgnd 0 0
XFOOTER sleep vgnd vdd vss knot_footer_w8

* The bench forces 10 uA and reads about 5.5 mV. Here VGND is swept instead,
* and the resistance is the slope between 2 mV and 10 mV.
.control
set num_threads=1
dc VVGND 0 20m 0.5m
meas dc current_2mv find i(vvgnd) at=2m
meas dc current_10mv find i(vvgnd) at=10m
let on_resistance_ohm = 8m / (current_2mv - current_10mv)
print on_resistance_ohm

* off, SLEEP at 0 and VGND at VDD
alter VSLEEP dc=0
alter VVGND dc=1.2
op
let off_leakage_pa = -i(vvgnd) * 1e12
print off_leakage_pa
.endc
.end

knot_maj3_1 gated output in sleep driving an always-on inverter

.lib cornerMOSlv.lib mos_tt
.include dut.spice
.temp 25
.option noinit

.subckt rx_inv Y A VDD VSS
XN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends

VDD vdd 0 1.2
VSS vss 0 0
VA a 0 0
VB b 0 0
VC c 0 0
VSLP slp 0 pwl(0 1.2 1u 1.2 1.001u 0)

* gated voter and footer switch
XMAJ a b c x vdd vss vgnd knot_maj3_1
SFOOT vgnd vss slp 0 swfoot
.model swfoot sw vt=0.6 vh=0.1 ron=1 roff=1e12

* receiver on the gated output, own supply for current
VDDR vddr 0 1.2
XRX yr x vddr vss rx_inv
CX x 0 10f

* second receiver for the dc sweep
VDDS vdds 0 1.2
VIN in 0 0
XRS ys in vdds vss rx_inv

.control
set num_threads=1
set noaskquit

dc VIN 0 1.2 1m
let irx = -i(VDDS)
let ipk = vecmax(irx)
let vpk = vecmax((irx ge ipk) * v(in))
let i0 = irx[0]
print ipk
print vpk
print i0
meas dc irx_04 find irx at=0.4
meas dc irx_08 find irx at=0.8

* sleep at 1 us, levels at 200 us, run on to see X leave the window
tran 100n 600u
let irx = -i(VDDR)
meas tran x_10us find v(x) at=10u
meas tran vgnd_200us find v(vgnd) at=200u
meas tran x_200us find v(x) at=200u
meas tran irx_200us find irx at=200u
let ratio_200us = irx_200us / dc1.i0
print ratio_200us
meas tran irx_tmax max irx from=1u
let ratio_tmax = irx_tmax / dc1.i0
print ratio_tmax
meas tran t_x04 when v(x)=0.4 rise=1
meas tran t_x08 when v(x)=0.8 rise=1
meas tran t_irx_1u_on when irx=1u rise=1
meas tran t_irx_1u_off when irx=1u fall=1
let n = length(time) - 1
let vgnd_end = v(vgnd)[n]
let x_end = v(x)[n]
let irx_end = irx[n]
print vgnd_end
print x_end
print irx_end
.endc
.end

coamic chopper driver: non-overlap, edges, duty and current
*-------------------------------------------------------------------------------
* chop_drv.sp           chop_drv on its switch loads, CHOP toggled near edges
*-------------------------------------------------------------------------------
.param tedge = 5n

Vdd     vdd     0       {vdd}

* ---- chopper clock ----------------------------------------------------------
* 1 MHz, rising at 0.5 us + k us and falling at 1.0 us + k us (50 % points
* 2.5 ns later).
Vclk    clksrc  0       pulse(0 {vdd} 0.5u {tedge} {tedge} 495n 1u)
Rclk    clksrc  chopclk 1k

* ---- mode pin -----------------------------------------------------------------
* Times are the 50 % points of CHOP, each edge 5 ns. Low through 2.75 us with
* the clock running, then high in mid-phase for a steady run, then on and off
* at awkward moments around the edges of CHOPCLK, then low again from 21 us.
*   2.75 us   rise, CHOPCLK high               8.75 us   fall, CHOPCLK high
*   9.5045    rise, 2 ns after a rising edge   10.5055   fall, 3 ns after one
*  11.4995    rise, 3 ns before a rising edge  12.5085   fall, 6 ns after one
*  14.0035    rise, 1 ns after a falling edge  15.5125   fall, 10 ns after a rising edge
*  16.0005    rise, 2 ns before a falling edge 17.5175   fall, 15 ns after a rising edge
*  18.5025    rise, on a rising edge           19.0005   fall, 2 ns before a falling edge
*  20.25      rise, CHOPCLK low                21.0035   fall, 1 ns after a falling edge
.func edge_at(t) {t - tedge / 2}
Vchop   chopsrc 0       pwl(0 0
+   {edge_at(2.75u)}    0 {edge_at(2.75u) + tedge}    {vdd}
+   {edge_at(8.75u)} {vdd} {edge_at(8.75u) + tedge}    0
+   {edge_at(9.5045u)}  0 {edge_at(9.5045u) + tedge}  {vdd}
+   {edge_at(10.5055u)} {vdd} {edge_at(10.5055u) + tedge} 0
+   {edge_at(11.4995u)} 0 {edge_at(11.4995u) + tedge} {vdd}
+   {edge_at(12.5085u)} {vdd} {edge_at(12.5085u) + tedge} 0
+   {edge_at(14.0035u)} 0 {edge_at(14.0035u) + tedge} {vdd}
+   {edge_at(15.5125u)} {vdd} {edge_at(15.5125u) + tedge} 0
+   {edge_at(16.0005u)} 0 {edge_at(16.0005u) + tedge} {vdd}
+   {edge_at(17.5175u)} {vdd} {edge_at(17.5175u) + tedge} 0
+   {edge_at(18.5025u)} 0 {edge_at(18.5025u) + tedge} {vdd}
+   {edge_at(19.0005u)} {vdd} {edge_at(19.0005u) + tedge} 0
+   {edge_at(20.25u)}   0 {edge_at(20.25u) + tedge}   {vdd}
+   {edge_at(21.0035u)} {vdd} {edge_at(21.0035u) + tedge} 0)
Rchop   chopsrc chop    1k

Xdrv    vdd 0 chop chopclk ph1 ph2  chop_drv

* ---- switch loads -------------------------------------------------------------
* Each phase drives pre_ota's two input switches (270 um), its four demodulator
* and mirror switches (30 um to 60 um) and four small switches in pga_ota
* (10 um), all NMOS at 0.13 um with their sources and drains at 0.4 V, and
* 200 um of wire.
Vsd     sd      0       0.4
XL1A    sd ph1 sd 0  sg13_lv_nmos  w=270u  l=0.13u  ng=27
XL1B    sd ph1 sd 0  sg13_lv_nmos  w=270u  l=0.13u  ng=27
XL1C    sd ph1 sd 0  sg13_lv_nmos  w=30u   l=0.13u  ng=3
XL1D    sd ph1 sd 0  sg13_lv_nmos  w=40u   l=0.13u  ng=4
XL1E    sd ph1 sd 0  sg13_lv_nmos  w=50u   l=0.13u  ng=5
XL1F    sd ph1 sd 0  sg13_lv_nmos  w=60u   l=0.13u  ng=6
XL1G    sd ph1 sd 0  sg13_lv_nmos  w=10u   l=0.13u  ng=1
XL1H    sd ph1 sd 0  sg13_lv_nmos  w=10u   l=0.13u  ng=1
XL1I    sd ph1 sd 0  sg13_lv_nmos  w=10u   l=0.13u  ng=1
XL1J    sd ph1 sd 0  sg13_lv_nmos  w=10u   l=0.13u  ng=1
CW1     ph1     0       40f

XL2A    sd ph2 sd 0  sg13_lv_nmos  w=270u  l=0.13u  ng=27
XL2B    sd ph2 sd 0  sg13_lv_nmos  w=270u  l=0.13u  ng=27
XL2C    sd ph2 sd 0  sg13_lv_nmos  w=30u   l=0.13u  ng=3
XL2D    sd ph2 sd 0  sg13_lv_nmos  w=40u   l=0.13u  ng=4
XL2E    sd ph2 sd 0  sg13_lv_nmos  w=50u   l=0.13u  ng=5
XL2F    sd ph2 sd 0  sg13_lv_nmos  w=60u   l=0.13u  ng=6
XL2G    sd ph2 sd 0  sg13_lv_nmos  w=10u   l=0.13u  ng=1
XL2H    sd ph2 sd 0  sg13_lv_nmos  w=10u   l=0.13u  ng=1
XL2I    sd ph2 sd 0  sg13_lv_nmos  w=10u   l=0.13u  ng=1
XL2J    sd ph2 sd 0  sg13_lv_nmos  w=10u   l=0.13u  ng=1
CW2     ph2     0       40f

.options method=gear maxord=1 reltol=1e-4 abstol=1e-9
* Second-order steps stopped on a time step too small at one edge in a hundred
* or so, at every corner and with every other setting tried; first-order steps
* ran 81 reversals of CHOP at each of three corners (doc/design_failures.rst,
* 8.8). The switch loads' gate tunnelling current is tens of nA, so currents
* converge to 1 nA.

.control
set filetype=ascii
save v(chop) v(chopclk) v(ph1) v(ph2) i(vdd)
tran 0.1n 24u 0 1n
write chop_drv.raw all
rusage time
.endc
.end

coamic PGA gain at its 8 codes
*-------------------------------------------------------------------------------
* pga_gain.sp           PGA gain against 3 dB steps
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic.spice
.include board.spice

* ---- one chain a code, preamp at 20 dB --------------------------------------
* The PGA gain is OUTN against PGAIN, so each PGA sees its real source and loads.
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 ac 1
Xcode0   src high 0     0     0     board
Xcode1   src high high  0     0     board
Xcode2   src high 0     high  0     board
Xcode3   src high high  high  0     board
Xcode4   src high 0     0     high  board
Xcode5   src high high  0     high  board
Xcode6   src high 0     high  high  board
Xcode7   src high high  high  high  board

.control
set filetype=ascii
save v(xcode0.pgain) v(xcode0.outn)
save v(xcode1.pgain) v(xcode1.outn)
save v(xcode2.pgain) v(xcode2.outn)
save v(xcode3.pgain) v(xcode3.outn)
save v(xcode4.pgain) v(xcode4.outn)
save v(xcode5.pgain) v(xcode5.outn)
save v(xcode6.pgain) v(xcode6.outn)
save v(xcode7.pgain) v(xcode7.outn)
ac lin 1 1k 1k
write pga_gain.raw all
rusage totaltime
.endc
.end

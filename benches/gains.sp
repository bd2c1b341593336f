coamic chain gain at all 16 settings
*-------------------------------------------------------------------------------
* gains.sp              chain gain table at 1 kHz
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic.spice
.include board.spice

* ---- one chain a setting, each from its own source -------------------------
* Chains Xlow0..7 hold PRE20 low (10 dB), Xhigh0..7 high (20 dB); the digit is the PGA code.
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 ac 1
Xlow0   src 0    0    0    0     board
Xlow1   src 0    high 0    0     board
Xlow2   src 0    0    high 0     board
Xlow3   src 0    high high 0     board
Xlow4   src 0    0    0    high  board
Xlow5   src 0    high 0    high  board
Xlow6   src 0    0    high high  board
Xlow7   src 0    high high high  board
Xhigh0  src high 0    0    0     board
Xhigh1  src high high 0    0     board
Xhigh2  src high 0    high 0     board
Xhigh3  src high high high 0     board
Xhigh4  src high 0    0    high  board
Xhigh5  src high high 0    high  board
Xhigh6  src high 0    high high  board
Xhigh7  src high high high high  board

.control
set filetype=ascii
save v(src)
save v(xlow0.outp) v(xlow0.outn)
save v(xlow1.outp) v(xlow1.outn)
save v(xlow2.outp) v(xlow2.outn)
save v(xlow3.outp) v(xlow3.outn)
save v(xlow4.outp) v(xlow4.outn)
save v(xlow5.outp) v(xlow5.outn)
save v(xlow6.outp) v(xlow6.outn)
save v(xlow7.outp) v(xlow7.outn)
save v(xhigh0.outp) v(xhigh0.outn)
save v(xhigh1.outp) v(xhigh1.outn)
save v(xhigh2.outp) v(xhigh2.outn)
save v(xhigh3.outp) v(xhigh3.outn)
save v(xhigh4.outp) v(xhigh4.outn)
save v(xhigh5.outp) v(xhigh5.outn)
save v(xhigh6.outp) v(xhigh6.outn)
save v(xhigh7.outp) v(xhigh7.outn)
ac lin 1 1k 1k
write gains.raw all
rusage totaltime
.endc
.end

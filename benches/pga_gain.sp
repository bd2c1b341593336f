coamic PGA gain at its 8 codes
*-------------------------------------------------------------------------------
* pga_gain.sp           PGA gain against 3 dB steps
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- chain at 20 dB and gain pins -------------------------------------------
* The PGA gain is OUTN against PGAIN, so the PGA sees its real source and loads.
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 ac 1
Vg0     g0      0       0
Vg1     g1      0       0
Vg2     g2      0       0
Xboard  src high g0 g1 g2 0 0  board

* A 1 TOhm shunt on every node keeps the matrix regular at the first iteration.
* Without it one mismatch sample met a singular string node and ran 17 times
* slower after gmin stepping.
.options rshunt=1e12

* The raw file holds one plot a code, rising.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
set appendwrite
save v(xboard.pgain) v(xboard.outn)
let level = @vhigh[dc]
foreach g2 0 1
  foreach g1 0 1
    foreach g0 0 1
      let pin = $g2 * level
      alter vg2 dc = $&pin
      let pin = $g1 * level
      alter vg1 dc = $&pin
      let pin = $g0 * level
      alter vg0 dc = $&pin
      ac lin 1 1k 1k
      write pga_gain.raw v(xboard.pgain) v(xboard.outn)
      setplot const
    end
  end
end
rusage time
.endc
.end

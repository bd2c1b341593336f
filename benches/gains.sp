coamic chain gain at all 16 settings
*-------------------------------------------------------------------------------
* gains.sp              chain gain table at 1 kHz
*-------------------------------------------------------------------------------
.include ../cells/preamp.spice
.include ../cells/pga.spice
.include ../cells/outinv.spice
.include ../cells/coamic_analog.spice
.include board.spice

* ---- chain and gain pins ----------------------------------------------------
Vhigh   high    0       {vdd}
Vsrc    src     0       dc 0 ac 1
Vpre20  pre20   0       0
Vg0     g0      0       0
Vg1     g1      0       0
Vg2     g2      0       0
Xboard  src pre20 g0 g1 g2 0 0  board

* A 1 TOhm shunt on every node keeps the matrix regular at the first iteration.
* Without it a string node of pga_fb left it singular at ss, 85 C, passives at
* bcs, and every setting fell back to gmin stepping, six minutes in all.
.options rshunt=1e12

* One chain is stepped through the settings, because 16 chains in one matrix
* need ten times as long to find their operating point. The raw file holds one
* plot a setting, PRE20 low first, PGA code rising.
.control
set filetype=ascii
let reference = @i.xboard.iref[dc]
echo reference current $&reference A
set appendwrite
save v(src) v(xboard.outp) v(xboard.outn)
let level = @vhigh[dc]
foreach p 0 1
  foreach g2 0 1
    foreach g1 0 1
      foreach g0 0 1
        let pin = $p * level
        alter vpre20 dc = $&pin
        let pin = $g2 * level
        alter vg2 dc = $&pin
        let pin = $g1 * level
        alter vg1 dc = $&pin
        let pin = $g0 * level
        alter vg0 dc = $&pin
        ac lin 1 1k 1k
        write gains.raw v(src) v(xboard.outp) v(xboard.outn)
        setplot const
      end
    end
  end
end
rusage time
.endc
.end

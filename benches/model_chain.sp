coamic model: whole-chain noise at all 16 settings
*-------------------------------------------------------------------------------
* model_chain.sp        chain noise at every gain setting
*-------------------------------------------------------------------------------
* The model bench puts the corner header and the cell netlists after the title.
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

* The same .noise as the noise bench, one plot a setting in the raw file,
* PRE20 low first, PGA code rising. destroy keeps the plot name at noise1.
.control
set filetype=ascii
set appendwrite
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
        noise v(xboard.outp,xboard.outn) vsrc dec 40 20 25k
        write model_chain.raw noise1.all
        destroy all
      end
    end
  end
end
rusage time
.endc
.end

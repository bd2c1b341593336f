*-------------------------------------------------------------------------------
* out_fb.spice         unity inverter feedback pair
*-------------------------------------------------------------------------------
.subckt out_fb IN OUT INN VSS

* ---- resistors --------------------------------------------------------------
* 100 kOhm each (260 Ohm/sq, w=1u l=389u with heads), wide for ratio matching
XRIN   IN    INN   VSS  rppd  w=1u  l=389u  b=0
XRFB   INN   OUT   VSS  rppd  w=1u  l=389u  b=0

* ---- estimated wire loads ---------------------------------------------------
CWINN  INN   VSS   20f

.ends out_fb

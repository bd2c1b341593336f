*-------------------------------------------------------------------------------
* outinv.spice         unity inverting stage for the OUTP output
*-------------------------------------------------------------------------------
.subckt outinv VDD VSS IB IN VCM OUT

Xota   VDD VSS IB VCM INN OUT                            out_ota
Xfb    IN OUT INN VSS                                    out_fb

* ---- estimated wire loads ---------------------------------------------------
* The nets of this level are loaded inside its leaves.

.ends outinv

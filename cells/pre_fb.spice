*-------------------------------------------------------------------------------
* pre_fb.spice         preamp feedback string, tap switches, input bias
*-------------------------------------------------------------------------------
* Every unit is one rppd with its own heads, 83.3 Ohm at tt, so both gains
* are unit ratios: 60/6 (20.00 dB) and 60/19 (9.988 dB). The string carries
* no DC current because RET returns through C_RET.

.subckt pre_fb VDD VSS OUT RET INN PRE20 IN VCM

* ---- string ---------------------------------------------------------------------
XR01  RET    s01    VSS  rppd  w=4u  l=1.015u  b=0
XR02  s01    s02    VSS  rppd  w=4u  l=1.015u  b=0
XR03  s02    s03    VSS  rppd  w=4u  l=1.015u  b=0
XR04  s03    s04    VSS  rppd  w=4u  l=1.015u  b=0
XR05  s04    s05    VSS  rppd  w=4u  l=1.015u  b=0
XR06  s05    tap6   VSS  rppd  w=4u  l=1.015u  b=0
* 20 dB tap, 6 units from RET
XR07  tap6   s07    VSS  rppd  w=4u  l=1.015u  b=0
XR08  s07    s08    VSS  rppd  w=4u  l=1.015u  b=0
XR09  s08    s09    VSS  rppd  w=4u  l=1.015u  b=0
XR10  s09    s10    VSS  rppd  w=4u  l=1.015u  b=0
XR11  s10    s11    VSS  rppd  w=4u  l=1.015u  b=0
XR12  s11    s12    VSS  rppd  w=4u  l=1.015u  b=0
XR13  s12    s13    VSS  rppd  w=4u  l=1.015u  b=0
XR14  s13    s14    VSS  rppd  w=4u  l=1.015u  b=0
XR15  s14    s15    VSS  rppd  w=4u  l=1.015u  b=0
XR16  s15    s16    VSS  rppd  w=4u  l=1.015u  b=0
XR17  s16    s17    VSS  rppd  w=4u  l=1.015u  b=0
XR18  s17    s18    VSS  rppd  w=4u  l=1.015u  b=0
XR19  s18    tap19  VSS  rppd  w=4u  l=1.015u  b=0
* 10 dB tap, 19 units from RET
XR20  tap19  s20    VSS  rppd  w=4u  l=1.015u  b=0
XR21  s20    s21    VSS  rppd  w=4u  l=1.015u  b=0
XR22  s21    s22    VSS  rppd  w=4u  l=1.015u  b=0
XR23  s22    s23    VSS  rppd  w=4u  l=1.015u  b=0
XR24  s23    s24    VSS  rppd  w=4u  l=1.015u  b=0
XR25  s24    s25    VSS  rppd  w=4u  l=1.015u  b=0
XR26  s25    s26    VSS  rppd  w=4u  l=1.015u  b=0
XR27  s26    s27    VSS  rppd  w=4u  l=1.015u  b=0
XR28  s27    s28    VSS  rppd  w=4u  l=1.015u  b=0
XR29  s28    s29    VSS  rppd  w=4u  l=1.015u  b=0
XR30  s29    s30    VSS  rppd  w=4u  l=1.015u  b=0
XR31  s30    s31    VSS  rppd  w=4u  l=1.015u  b=0
XR32  s31    s32    VSS  rppd  w=4u  l=1.015u  b=0
XR33  s32    s33    VSS  rppd  w=4u  l=1.015u  b=0
XR34  s33    s34    VSS  rppd  w=4u  l=1.015u  b=0
XR35  s34    s35    VSS  rppd  w=4u  l=1.015u  b=0
XR36  s35    s36    VSS  rppd  w=4u  l=1.015u  b=0
XR37  s36    s37    VSS  rppd  w=4u  l=1.015u  b=0
XR38  s37    s38    VSS  rppd  w=4u  l=1.015u  b=0
XR39  s38    s39    VSS  rppd  w=4u  l=1.015u  b=0
XR40  s39    s40    VSS  rppd  w=4u  l=1.015u  b=0
XR41  s40    s41    VSS  rppd  w=4u  l=1.015u  b=0
XR42  s41    s42    VSS  rppd  w=4u  l=1.015u  b=0
XR43  s42    s43    VSS  rppd  w=4u  l=1.015u  b=0
XR44  s43    s44    VSS  rppd  w=4u  l=1.015u  b=0
XR45  s44    s45    VSS  rppd  w=4u  l=1.015u  b=0
XR46  s45    s46    VSS  rppd  w=4u  l=1.015u  b=0
XR47  s46    s47    VSS  rppd  w=4u  l=1.015u  b=0
XR48  s47    s48    VSS  rppd  w=4u  l=1.015u  b=0
XR49  s48    s49    VSS  rppd  w=4u  l=1.015u  b=0
XR50  s49    s50    VSS  rppd  w=4u  l=1.015u  b=0
XR51  s50    s51    VSS  rppd  w=4u  l=1.015u  b=0
XR52  s51    s52    VSS  rppd  w=4u  l=1.015u  b=0
XR53  s52    s53    VSS  rppd  w=4u  l=1.015u  b=0
XR54  s53    s54    VSS  rppd  w=4u  l=1.015u  b=0
XR55  s54    s55    VSS  rppd  w=4u  l=1.015u  b=0
XR56  s55    s56    VSS  rppd  w=4u  l=1.015u  b=0
XR57  s56    s57    VSS  rppd  w=4u  l=1.015u  b=0
XR58  s57    s58    VSS  rppd  w=4u  l=1.015u  b=0
XR59  s58    s59    VSS  rppd  w=4u  l=1.015u  b=0
XR60  s59    OUT    VSS  rppd  w=4u  l=1.015u  b=0

* ---- tap switches ---------------------------------------------------------------
* NMOS only, since at VCM the PMOS half of a transmission gate would not conduct.
XMS20 INN   PRE20  tap6   VSS  sg13_lv_nmos  w=120u  l=0.13u  ng=24    $ 45 Ohm at ss_cold, 6.9e-15 V2 at tt
XMS10 INN   PRE20B tap19  VSS  sg13_lv_nmos  w=80u   l=0.13u  ng=16    $ 67 Ohm at ss_cold, outside the noise row

* ---- select inverter ------------------------------------------------------------
XMIP  PRE20B PRE20 VDD    VDD  sg13_lv_pmos  w=2u    l=0.13u  ng=1     $ 2 um so that its row holds two tracks
XMIN  PRE20B PRE20 VSS    VSS  sg13_lv_nmos  w=2u    l=0.13u  ng=1

* ---- input bias -----------------------------------------------------------------
XRB   IN    VCM    VSS         rppd          w=0.5u  l=196.7u  b=0     $ 100.0 kOhm at tt

.ends pre_fb

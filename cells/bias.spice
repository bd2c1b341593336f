*-------------------------------------------------------------------------------
* bias.spice           self-cascode NMOS mirror tree from IREF
*-------------------------------------------------------------------------------
* Every branch is a self-cascode (both gates on IREF), so no cascode bias branch
* is needed. The sunk current stays within 2 % from 0.3 V to vdd at every corner.

.subckt bias VDD VSS IREF IB_PRE IB_PGA IB_OUT IB_VCM IB_ZC

* ---- reference ---------------------------------------------------------------
XMc0   IREF    IREF  nref    VSS  sg13_lv_nmos  w=40u  l=1u  ng=4   ; gm/ID 25, sets the mirror VDS near 0.2 V
XMm0   nref    IREF  VSS     VSS  sg13_lv_nmos  w=6u   l=6u  ng=1   ; gm/ID 7, 36 um2 for matching

* ---- outputs, 10 uA each -------------------------------------------------------
XMc1   IB_PRE  IREF  npre    VSS  sg13_lv_nmos  w=40u  l=1u  ng=4
XMm1   npre    IREF  VSS     VSS  sg13_lv_nmos  w=6u   l=6u  ng=1
XMc2   IB_PGA  IREF  npga    VSS  sg13_lv_nmos  w=40u  l=1u  ng=4
XMm2   npga    IREF  VSS     VSS  sg13_lv_nmos  w=6u   l=6u  ng=1
XMc3   IB_OUT  IREF  nout    VSS  sg13_lv_nmos  w=40u  l=1u  ng=4
XMm3   nout    IREF  VSS     VSS  sg13_lv_nmos  w=6u   l=6u  ng=1
XMc4   IB_VCM  IREF  nvcm    VSS  sg13_lv_nmos  w=40u  l=1u  ng=4
XMm4   nvcm    IREF  VSS     VSS  sg13_lv_nmos  w=6u   l=6u  ng=1
XMc5   IB_ZC   IREF  nzc     VSS  sg13_lv_nmos  w=40u  l=1u  ng=4
XMm5   nzc     IREF  VSS     VSS  sg13_lv_nmos  w=6u   l=6u  ng=1

* ---- estimated wire loads ---------------------------------------------------
Cw_iref   IREF    VSS  60f
Cw_nref   nref    VSS  5f
Cw_npre   npre    VSS  5f
Cw_npga   npga    VSS  5f
Cw_nout   nout    VSS  5f
Cw_nvcm   nvcm    VSS  5f
Cw_nzc    nzc     VSS  5f
Cw_pre    IB_PRE  VSS  30f
Cw_pga    IB_PGA  VSS  30f
Cw_out    IB_OUT  VSS  30f
Cw_vcm    IB_VCM  VSS  30f
Cw_zc     IB_ZC   VSS  30f

.ends bias

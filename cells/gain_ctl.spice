*-------------------------------------------------------------------------------
* gain_ctl.spice        gain-control logic, co-simulated behind kit cells
*-------------------------------------------------------------------------------
* The routed netlist runs in Icarus through ngspice's d_cosim. Its model,
* gain_ctl_logic, must be given by the bench deck, because only a deck can name
* the compiled image under the project's root (build/flow/gain_ctl_cosim.vvp,
* from make flow). Every pin except CLK passes a kit cell as transistors, so
* each analog node sees a real gate and a real driver.

.subckt gain_ctl VDD VSS CLK RST_N ZC PRE20 G0 G1 G2 PRE20A GA0 GA1 GA2

* ---- input cells --------------------------------------------------------------
* The routed netlist's own input buffers, sg13g2_buf_1.
Xin_rst    rst_n_in   RST_N   VDD VSS  sg13g2_buf_1
Xin_zc     zc_in      ZC      VDD VSS  sg13g2_buf_1
Xin_pre20  pre20_in   PRE20   VDD VSS  sg13g2_buf_1
Xin_g2     g2_in      G2      VDD VSS  sg13g2_buf_1
Xin_g1     g1_in      G1      VDD VSS  sg13g2_buf_1
Xin_g0     g0_in      G0      VDD VSS  sg13g2_buf_1

* The clock enters at the A pin of the routed clock tree's root buffer,
* sg13g2_buf_4 (3.7 fF in the typical Liberty). A transistor cell there made
* every clock edge a burst of short steps in the whole chain.
Cclk       CLK        VSS     3.7f

* ---- logic ------------------------------------------------------------------
* Both thresholds at half the supply: an input between two thresholds reads as
* unknown, which leaves the kit flip-flop models unknown until the next reset.
Aadc   [CLK rst_n_in zc_in pre20_in g2_in g1_in g0_in]
+      [clk_d rst_n_d zc_d pre20_d g2_d g1_d g0_d]                gain_ctl_adc
Alogic [clk_d rst_n_d zc_d pre20_d g2_d g1_d g0_d]
+      [pre20a_d ga2_d ga1_d ga0_d]                               gain_ctl_logic
Adac   [pre20a_d ga2_d ga1_d ga0_d]
+      [pre20a_out ga2_out ga1_out ga0_out]                       gain_ctl_dac

.model gain_ctl_adc adc_bridge(in_low={vdd / 2} in_high={vdd / 2}
+                              rise_delay=1n fall_delay=1n)

* An unknown output sits midway, where the buffers and the checks see it.
.model gain_ctl_dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2}
+                              t_rise=1n t_fall=1n)

* ---- output cells -------------------------------------------------------------
* The routed netlist's own output buffers, sg13g2_buf_1, drive the applied code
* to the preamp's tap switches and to pga_dec.
Xout_pre20 PRE20A     pre20a_out  VDD VSS  sg13g2_buf_1
Xout_g2    GA2        ga2_out     VDD VSS  sg13g2_buf_1
Xout_g1    GA1        ga1_out     VDD VSS  sg13g2_buf_1
Xout_g0    GA0        ga0_out     VDD VSS  sg13g2_buf_1

.ends gain_ctl

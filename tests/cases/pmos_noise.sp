* pmos_noise.sp: writes pmos_noise.raw, the reader's test case
.include header_tt.sp
XM1 d g s s sg13_lv_pmos w=100u l=10u ng=10
Vs s 0 1.2
Vg g x 0.6
Vin x 0 dc 0 ac 1
R1 d 0 5k noisy=0
XR2 d 0 0 rppd w=1u l=10u
.control
set filetype=ascii
noise v(d) Vin dec 5 20 22k 1
write pmos_noise.raw noise1.all noise2.all
.endc
.end

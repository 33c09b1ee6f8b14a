* Matching constants and Monte Carlo switches, cut down from the kit's models_global.spice
.param
+ sw_tox_hv_nom = 1.16e-08
+ sw_tox_hv_corner = {sw_tox_hv_nom}
+ sw_tox_hv_mc = 0

.param
+ sw_mm_tox_hv = {5.800e-03*sw_tox_hv_nom} ;  116A gate oxide
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03 ;  5V Nmos VT, data 11.6/sqrt(2)
+ sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02 ;  5V Pmos VT, estimated, was zero

.param
+ sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc = 0
+ sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc = 0

* Three subcircuits of the kit's models_fet.spice with their model cards cut to a few lines

.subckt  sky130_fd_pr__esd_nfet_g5v0d10v5 d g s b mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
+ swx_nrds = {89.1*nf/w+443.5}
* Corners and MC
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc}


Msky130_fd_pr__esd_nfet_g5v0d10v5 d g s b sky130_fd_pr__esd_nfet_g5v0d10v5_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + deltox = 0.3*(sw_tox_hv_corner - sw_tox_hv_nom) + sw_tox_hv_mc + sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
+ delvto = {-0.006+0.02*(1/l-1/0.55)+swx_vth*1.35}

.model sky130_fd_pr__esd_nfet_g5v0d10v5_model nmos
+ level = 54 version = 4.5 toxe = 1.16E-8
.ends sky130_fd_pr__esd_nfet_g5v0d10v5

.subckt  sky130_fd_pr__nfet_g5v0d10v5  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
+ swx_nrds = {89.1*nf/w+443.5}
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_g5v0d10v5+sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc}

Msky130_fd_pr__nfet_g5v0d10v5  d g s b nhv_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + deltox = 0.3*(sw_tox_hv_corner - sw_tox_hv_nom) + sw_tox_hv_mc + sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
* + mulu0  = sw_u0_sky130_fd_pr__nfet_g5v0d10v5
+ delvto = {swx_vth*(0.10*8/l+0.90)*(0.045*7/w+0.955)*(-0.0007*56/(l*w)+1.0007)+sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + mulvsat = sw_vsat_sky130_fd_pr__nfet_g5v0d10v5

.model nhv_model.1 nmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5
+ wmax = 1.01E-3 version = 4.5
+ rgatemod = 0 epsrox = 3.9 toxe = 1.16E-8
.ends sky130_fd_pr__nfet_g5v0d10v5

.subckt  sky130_fd_pr__pfet_g5v0d10v5  d g s b  mult=1
+ 
.param  l = 1 w = 1 nf = 1 ad = 0 as = 0 pd = 0 ps = 0 nrd = {0.14/w} nrs = {0.14/w} sa = 0 sb = 0 sd = 0
+ swx_nrds = {361*nf/w+1489}

Msky130_fd_pr__pfet_g5v0d10v5  d g s b phv_model l = {l} w = {w} ad = {ad} as = {as} pd = {pd} ps = {ps} nrd = {nrd} nrs = {nrs} sa = {sa} sb = {sb} sd = {sd} nf = {nf}
* + deltox = 0.3*(sw_tox_hv_corner - sw_tox_hv_nom) + sw_tox_hv_mc + sw_mm_tox_hv * mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)
* + mulu0  = sw_u0_sky130_fd_pr__pfet_g5v0d10v5
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_g5v0d10v5+sw_vth0_sky130_fd_pr__pfet_g5v0d10v5_mc)*(0.011*8/l+0.989)*(-0.012*7/w+1.012)*(0.0030*56/(w*l)+0.9970)+sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
* + mulvsat = sw_vsat_sky130_fd_pr__pfet_g5v0d10v5

.model phv_model.1 pmos
+ level = 54 lmin = 8E-6 lmax = 2.02E-5 wmin = 2E-5
+ wmax = 1.01E-3 version = 4.5
+ rgatemod = 0 epsrox = 3.9 toxe = 1.175E-8
.ends sky130_fd_pr__pfet_g5v0d10v5

* weights: C1 and C2 at every trim code of the capacitor pair, top plate held at 0 V
Xdut top c1 c2 t0 t1 0 cap_pair
Vtop top 0 dc 0
Vc1 c1 0 dc 0 ac 0
Vc2 c2 0 dc 0 ac 0
Vt0 t0 0 dc 0 ac 0
Vt1 t1 0 dc 0 ac 0
* The inner nodes of the trim chains have no DC path, so rshunt gives them one far above 1/(wC).
.option rshunt=1e15

.control
set wr_singlescale
let scale = 1e15 / (2 * pi * 1e6)

* C1
alter @vc1[acmag] = 1
ac lin 1 1e6 1e6
let c1_ff = imag(i(vtop)) * scale
print c1_ff
alter @vc1[acmag] = 0

* C2 AT EVERY TRIM CODE
alter @vc2[acmag] = 1
alter @vt0[acmag] = 0
alter @vt1[acmag] = 0
ac lin 1 1e6 1e6
let c2_code0_ff = imag(i(vtop)) * scale
print c2_code0_ff
alter @vt0[acmag] = 1
alter @vt1[acmag] = 0
ac lin 1 1e6 1e6
let c2_code1_ff = imag(i(vtop)) * scale
print c2_code1_ff
alter @vt0[acmag] = 0
alter @vt1[acmag] = 1
ac lin 1 1e6 1e6
let c2_code2_ff = imag(i(vtop)) * scale
print c2_code2_ff
alter @vt0[acmag] = 1
alter @vt1[acmag] = 1
ac lin 1 1e6 1e6
let c2_code3_ff = imag(i(vtop)) * scale
print c2_code3_ff
.endc
.end

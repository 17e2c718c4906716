* Test input for tests/test_params.py, in the format of the kit's models_fet.spice:
* a tiny nfet subcircuit and its .model card; a pfet the cell does not use.

.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_vth0_sky130_fd_pr__nfet_01v8_mc}

Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w} nf = {nf}
* + delvto = {sw_rfake}   (a comment: not a reference)
+ delvto = {swx_vth}

.model nshort_model.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 version = 4.5
+ toxe = 4.148E-9 vth0 = 0.519 u0 = {0.0318*sw_u0_sky130_fd_pr__nfet_01v8}
+ wint = {2.1859E-8+sw_activecd} lint = {1.1932E-8-sw_polycd}
+ cgso = {2.449068E-10/sw_func_tox_lv_ratio} cjs = {sw_nsd_pw_cj}
+ cjsws = {3.67354204E-11*sw_func_nsd_pw_cj}
.ends sky130_fd_pr__nfet_01v8

.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
+
.param  l = 1 w = 1 nf = 1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w} nf = {nf}
+ delvto = {sw_vth0_sky130_fd_pr__pfet_01v8_mc}
.model pshort_model.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 version = 4.5
+ wint = {2.1859E-8+sw_activecd}
.ends sky130_fd_pr__pfet_01v8

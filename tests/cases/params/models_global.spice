* Test input for tests/test_params.py, in the format of the kit's models_global.spice.

.option scale=1.0u

.param
+ sw_tox_lv_nom = 4.148E-09

.param
* Separate Tox Corners from Monte Carlo
+ sw_tox_lv = {sw_tox_lv_corner+sw_tox_lv_mc}
+ sw_func_tox_lv_ratio = {sw_tox_lv/sw_tox_lv_nom}
+ sw_func_nsd_pw_cj = {sw_nsd_pw_cj/1.35E-03}

*    statistics{
*       mismatch{
*          vary mm_z1 dist=gauss std=mismatch_factor
*       }
*    }

.param
+ sw_tox_lv_mc = 0
+ sw_vth0_sky130_fd_pr__nfet_01v8_mc = 0
+ sw_vth0_sky130_fd_pr__pfet_01v8_mc = 0 ;  not used by the cell

*    statistics{
*       process{
*          vary sw_tox_lv_mc             dist=gauss   std=0.375e-10*process_mc_factor
*          vary sw_polycd                dist=gauss   std=1.5e-9*process_mc_factor
*          vary sw_rfake                 dist=lnorm   std=0.12*process_mc_factor
*          vary sw_nsd_pw_cj             dist=gauss   std=2.5*process_mc_factor       percent=yes
*          vary sw_vth0_sky130_fd_pr__nfet_01v8_mc          dist=gauss   std=0.006*process_mc_factor
*          vary sw_vth0_sky130_fd_pr__pfet_01v8_mc          dist=lnorm   std=0.009*process_mc_factor
*       }
*    }

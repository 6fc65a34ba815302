* Clock and switch figures of each process corner for the benches that extract
* the mixer equivalent in their run, because neither the clock generator nor the
* mixer runs there: phase duty at LO 1 GHz (clockgen), Rsw and the gate drive at
* the top of a phase (rsw). The control sections pick a set by sw_tox_lv_corner.
* They must follow those blocks (doc/blocks/equivalent.md, section "At the corners").
.param duty_tt=0.1928
.param duty_ss=0.1426
.param duty_ff=0.2083
.param rsw_tt=14.2
.param rsw_ss=15.51
.param rsw_ff=12.94
.param vgs_on_tt=1.41
.param vgs_on_ss=1.28
.param vgs_on_ff=1.83

* Csh is five 30 x 30 um cap_mim_m3_1 units, at the corner's MIM figures
.param csh_kit={5*sw_cap_mim_ca*(30 + sw_cap_mim_dw*1e6)*(30 + sw_cap_mim_dw*1e6)}

.csparam tox_lv={sw_tox_lv_corner}
.csparam csh_kit={csh_kit}
.csparam duty_tt={duty_tt}
.csparam duty_ss={duty_ss}
.csparam duty_ff={duty_ff}
.csparam rsw_tt={rsw_tt}
.csparam rsw_ss={rsw_ss}
.csparam rsw_ff={rsw_ff}
.csparam vgs_on_tt={vgs_on_tt}
.csparam vgs_on_ss={vgs_on_ss}
.csparam vgs_on_ff={vgs_on_ff}

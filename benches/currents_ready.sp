currents_ready: follower and folding currents at READY and the M3/M4 peak in the first step, schematic only
.param vcm=1.5
.csparam half_vddd={vddd/2}
.csparam vcm_level={vcm}

* pin waveforms and the transient (tcl/schedule.tcl recover)
.include $ROOT/build/benches/recover.inc

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/wake_seq.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/pop_slew_core.spice
.include $ROOT/spice/pop_slew.spice

* supplies
vdda VDDA 0 pwl(0 0 10n {vdd})
vddd VDDD 0 pwl(0 0 10n {vddd})
vref_supply ref_supply 0 pwl(0 0 10n {vdd})

* reference: kit PMOS mirror on VDDA, set by a 10 uA sink on the bench's own supply
xmref refd refd ref_supply ref_supply sg13_hv_pmos w=5u l=2u ng=1
iref refd 0 10u
xmiref IREF refd VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1

* pins through their source impedances
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100
rpd pd_src pd 100
rinp inp_src inp 100
rinn inn_src inn 100
vvcm vcm_src 0 pwl(0 0 10n {vcm})
rvcm vcm_src vcm 50

xdut VDDA VDDD 0 inp inn vcm outp outn IREF phi1 phi2 pd ready pop_slew

* loads
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

* device currents, which only the schematic netlist names
.option method=gear reltol=1e-4
.save v(phi2) v(ready)
+ @n.xdut.xcore.xint.xota.xm5.nsg13_hv_nmos[ids] @n.xdut.xcore.xint.xota.xm6.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xint.xota.xm7.nsg13_hv_nmos[ids] @n.xdut.xcore.xint.xota.xm8.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xint.xota.xm3.nsg13_hv_pmos[ids] @n.xdut.xcore.xint.xota.xm4.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xint.xota.xm17.nsg13_hv_nmos[ids] @n.xdut.xcore.xint.xota.xm18.nsg13_hv_nmos[ids]
.control
run
let follower_p = 1e6*abs(@n.xdut.xcore.xint.xota.xm5.nsg13_hv_nmos[ids])
let follower_n = 1e6*abs(@n.xdut.xcore.xint.xota.xm6.nsg13_hv_nmos[ids])
let shunt_p = 1e6*abs(@n.xdut.xcore.xint.xota.xm7.nsg13_hv_nmos[ids])
let shunt_n = 1e6*abs(@n.xdut.xcore.xint.xota.xm8.nsg13_hv_nmos[ids])
let fold_p = 1e6*abs(@n.xdut.xcore.xint.xota.xm3.nsg13_hv_pmos[ids])
let fold_n = 1e6*abs(@n.xdut.xcore.xint.xota.xm4.nsg13_hv_pmos[ids])
let sink_p = 1e6*abs(@n.xdut.xcore.xint.xota.xm17.nsg13_hv_nmos[ids])
let sink_n = 1e6*abs(@n.xdut.xcore.xint.xota.xm18.nsg13_hv_nmos[ids])
meas tran ready_at when v(ready)=$&half_vddd rise=1
meas tran follower_p_ua find follower_p at=ready_at
meas tran follower_n_ua find follower_n at=ready_at
meas tran shunt_p_ua find shunt_p at=ready_at
meas tran shunt_n_ua find shunt_n at=ready_at
meas tran fold_p_ua find fold_p at=ready_at
meas tran fold_n_ua find fold_n at=ready_at
meas tran sink_p_ua find sink_p at=ready_at
meas tran sink_n_ua find sink_n at=ready_at
meas tran step_at when v(phi2)=$&half_vddd rise=1 from=ready_at
let step_end = step_at+40e-9
meas tran fold_p_peak_ua max fold_p from=step_at to=step_end
meas tran fold_n_peak_ua max fold_n from=step_at to=step_end
.endc
.end

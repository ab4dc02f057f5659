startup: supplies ramp in 1 us in the order given, PD held, then wake-up and the first step
.param vcm=1.5
.param vdda_start={order < 0.5 ? 1e-7 : 1.1e-6}
.param vddd_start={order < 0.5 ? 1.1e-6 : 1e-7}
.csparam half_vddd={vddd/2}

* pin waveforms and the transient (tcl/schedule.tcl startup)
.include $ROOT/build/benches/startup.inc

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/wake_seq.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/pop_slew_core.spice
.include $ROOT/spice/pop_slew.spice

* supply ramps
vdda VDDA 0 pwl(0 0 {vdda_start} 0 {vdda_start+1e-6} {vdd})
vddd VDDD 0 pwl(0 0 {vddd_start} 0 {vddd_start+1e-6} {vddd})
vref_supply ref_supply 0 pwl(0 0 {vdda_start} 0 {vdda_start+1e-6} {vdd})

* reference: kit PMOS mirror on VDDA, set by a 10 uA sink on the bench's own supply
xmref refd refd ref_supply ref_supply sg13_hv_pmos w=5u l=2u ng=1
iref refd 0 10u
xmiref IREF refd VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1

* pins through their source impedances; each source is scaled by its
* ramping supply ahead of the resistor, so that no pin is driven above it
ephi1 phi1_scaled 0 vol='v(phi1_src)*v(VDDD)/{vddd}'
ephi2 phi2_scaled 0 vol='v(phi2_src)*v(VDDD)/{vddd}'
epd pd_scaled 0 vol='v(pd_src)*v(VDDD)/{vddd}'
einp inp_scaled 0 vol='v(inp_src)*v(VDDA)/{vdd}'
einn inn_scaled 0 vol='v(inn_src)*v(VDDA)/{vdd}'
rphi1 phi1_scaled phi1 100
rphi2 phi2_scaled phi2 100
rpd pd_scaled pd 100
rinp inp_scaled inp 100
rinn inn_scaled inn 100
vvcm vcm_src 0 pwl(0 0 {vdda_start} 0 {vdda_start+1e-6} {vcm})
rvcm vcm_src vcm 50

xdut VDDA VDDD 0 inp inn vcm outp outn IREF phi1 phi2 pd ready pop_slew

* loads
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u

.option method=gear reltol=1e-4
.save v(phi1) v(phi2) v(pd) v(ready) v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.xint.vgp) v(xdut.xcore.xint.vgn)
.control
run
write startup.raw v(phi1) v(phi2) v(pd) v(ready) v(inp) v(inn) v(outp) v(outn)
let out_cm = (v(outp)+v(outn))/2
let vg_cm = (v(xdut.xcore.xint.vgp)+v(xdut.xcore.xint.vgn))/2
meas tran out_cm_ready find out_cm when v(ready)=$&half_vddd rise=1
meas tran vg_cm_ready find vg_cm when v(ready)=$&half_vddd rise=1
echo "out_cm_ready_v = $&out_cm_ready"
echo "vg_cm_ready_v = $&vg_cm_ready"
* the PHI1 edge that raises READY switches Cs and the CMFB capacitors and
* kicks the common mode for about 2 ns; 1 ns before that edge is the state
* that the reset hands over
meas tran ready_at when v(ready)=$&half_vddd rise=1
let search_from = ready_at - 5e-9
meas tran phi1_ready when v(phi1)=$&half_vddd rise=1 td=$&search_from
let held_at = phi1_ready - 1e-9
meas tran out_cm_held find out_cm at=$&held_at
meas tran vg_cm_held find vg_cm at=$&held_at
echo "out_cm_held_v = $&out_cm_held"
echo "vg_cm_held_v = $&vg_cm_held"
.endc
.end

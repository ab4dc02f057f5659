recover: whole macro with OUTP, OUTN and both vg nodes forced to VDDA while PD is high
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

* the forced state: both outputs tied to VDDA while PD is high, and with
* them both vg nodes through the closed reset switches; released at 200 ns,
* about 100 ns before PD falls. An .ic at VDDA can't serve, since the output junctions
* would discharge it into VDDA while the supply ramps.
vforce force 0 pwl(0 1 200n 1 200.2n 0)
sforcep VDDA outp force 0 force_switch
sforcen VDDA outn force 0 force_switch
.model force_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

.option method=gear reltol=1e-4
.save v(phi1) v(phi2) v(pd) v(ready) v(inp) v(inn) v(outp) v(outn) v(xdut.xcore.xint.vgp) v(xdut.xcore.xint.vgn)
.control
run
write recover.raw v(phi1) v(phi2) v(pd) v(ready) v(inp) v(inn) v(outp) v(outn)
let out_cm = (v(outp)+v(outn))/2
let vg_cm = (v(xdut.xcore.xint.vgp)+v(xdut.xcore.xint.vgn))/2
meas tran out_cm_forced find out_cm at=199n
meas tran vg_cm_forced find vg_cm at=199n
meas tran out_cm_ready find out_cm when v(ready)=$&half_vddd rise=1
meas tran vg_cm_ready find vg_cm when v(ready)=$&half_vddd rise=1
let out_cm_error = 1e3*(out_cm_ready-vcm_level)
let vg_cm_error = 1e3*(vg_cm_ready-vcm_level)
echo "out_cm_forced_v = $&out_cm_forced"
echo "vg_cm_forced_v = $&vg_cm_forced"
echo "out_cm_ready_v = $&out_cm_ready"
echo "vg_cm_ready_v = $&vg_cm_ready"
echo "out_cm_error_mv = $&out_cm_error"
echo "vg_cm_error_mv = $&vg_cm_error"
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
let out_cm_held_error = 1e3*(out_cm_held-vcm_level)
let vg_cm_held_error = 1e3*(vg_cm_held-vcm_level)
echo "out_cm_held_error_mv = $&out_cm_held_error"
echo "vg_cm_held_error_mv = $&vg_cm_held_error"
.endc
.end

pdcur: power-down current with the clocks and the reference running, and again with the clocks held low
.param vcm=1.5

* pin waveforms and the transient (tcl/schedule.tcl pdcur)
.include $ROOT/build/benches/pdcur.inc
.csparam average_start={average_start}
.csparam average_stop={average_stop}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/logic/wake_seq.spice
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/pop_slew_core.spice
.include $ROOT/spice/pop_slew.spice

* supplies: one pair for the clocked macro, one for the still one
vdda VDDA 0 pwl(0 0 10n {vdd})
vddd VDDD 0 pwl(0 0 10n {vddd})
vdda_still VDDA_still 0 pwl(0 0 10n {vdd})
vddd_still VDDD_still 0 pwl(0 0 10n {vddd})
vref_supply ref_supply 0 pwl(0 0 10n {vdd})

* reference mirrors, one for each macro
xmref refd refd ref_supply ref_supply sg13_hv_pmos w=5u l=2u ng=1
iref refd 0 20u
xmiref IREF refd VDDA VDDA sg13_hv_pmos w=5u l=2u ng=1
xmiref_still IREF_still refd VDDA_still VDDA_still sg13_hv_pmos w=5u l=2u ng=1

* pins through their source impedances
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100
rpd pd_src pd 100
rinp inp_src inp 100
rinn inn_src inn 100
vvcm vcm_src 0 pwl(0 0 10n {vcm})
rvcm vcm_src vcm 50

xdut VDDA VDDD 0 inp inn vcm outp outn IREF phi1 phi2 pd ready pop_slew
xstill VDDA_still VDDD_still 0 inp inn vcm outp_still outn_still IREF_still 0 0 pd ready_still pop_slew

* loads
xloadp outp 0 cap_cmim w=25.77u l=25.77u
xloadn outn 0 cap_cmim w=25.77u l=25.77u
xloadp_still outp_still 0 cap_cmim w=25.77u l=25.77u
xloadn_still outn_still 0 cap_cmim w=25.77u l=25.77u

.option method=gear
.save i(vdda) i(vddd) i(vdda_still) i(vddd_still) v(VDDA) v(xdut.xcore.xint.xota.qp) v(xdut.xcore.xint.xota.qn)
.control
run
meas tran vdda_avg avg i(vdda) from=$&average_start to=$&average_stop
meas tran vddd_avg avg i(vddd) from=$&average_start to=$&average_stop
meas tran vdda_still_avg avg i(vdda_still) from=$&average_start to=$&average_stop
meas tran vddd_still_avg avg i(vddd_still) from=$&average_start to=$&average_stop
let pd_vdda = -1e6*vdda_avg
let pd_vddd = -1e6*vddd_avg
let pd_total = pd_vdda+pd_vddd
let still_total = -1e6*(vdda_still_avg+vddd_still_avg)
let clock_share = pd_total-still_total
echo "pd_ua = $&pd_total"
echo "pd_vdda_ua = $&pd_vdda"
echo "pd_vddd_ua = $&pd_vddd"
echo "pd_still_ua = $&still_total"
echo "pd_clock_ua = $&clock_share"

* the coupled gates of the adaptive folding sources sit at VDDA in
* power-down, so their devices stay off
meas tran qp_low min v(xdut.xcore.xint.xota.qp) from=$&average_start to=$&average_stop
meas tran qn_low min v(xdut.xcore.xint.xota.qn) from=$&average_start to=$&average_stop
meas tran vdda_level avg v(VDDA) from=$&average_start to=$&average_stop
let gate_low = qp_low
if qn_low < qp_low
  let gate_low = qn_low
end
let gate_below = 1e3*(vdda_level-gate_low)
echo "coupled_gate_below_vdda_mv = $&gate_below"
.endc
.end

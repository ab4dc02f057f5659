clocks: clkgen and the en and rst level shifters at the supply crossings
.csparam half_vddd={vddd/2}
.csparam half_vdd={vdd/2}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies
vdda VDDA 0 pwl(0 0 10n {vdd})
vddd VDDD 0 pwl(0 0 10n {vddd})

* pins: 100 ns cycle, 47.5 ns high, 2.5 ns gaps, 0.2 ns edges through 100 ohm
vphi1 phi1_src 0 pulse(0 {vddd} 22.5n 0.2n 0.2n 47.3n 100n)
vphi2 phi2_src 0 pulse(0 {vddd} 72.5n 0.2n 0.2n 47.3n 100n)
ven_in en_in_src 0 pwl(0 0 100n 0 100.2n {vddd})
vrst_in rst_in_src 0 pwl(0 0 10n {vddd} 150n {vddd} 150.2n 0)
rphi1 phi1_src phi1 100
rphi2 phi2_src phi2 100
ren_in en_in_src en_in 100
rrst_in rst_in_src rst_in 100

* as in pop_slew_core
xrstinv rst_in_b rst_in VDDD 0 sg13g2_inv_1
xen VDDA VDDD 0 en_in en en_b lshift
xrst VDDA VDDD 0 rst_in_b rst_b rst lshift
xclk VDDA VDDD 0 phi1 phi2 en_in en p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clkgen

* switch gates and wiring of the integrator and CMFB, estimated
cp1 p1 0 150f
cp1_b p1_b 0 150f
cp1e p1e 0 150f
cp1e_b p1e_b 0 150f
cp2 p2 0 250f
cp2_b p2_b 0 250f
cp2e p2e 0 250f
cp2e_b p2e_b 0 250f
cen en 0 200f
cen_b en_b 0 200f
crst rst 0 100f
crst_b rst_b 0 100f

.tran 0.05n 400n uic
.save v(phi1) v(phi2) v(en_in) v(rst_in) v(en) v(rst) v(p1) v(p1_b) v(p1e) v(p1e_b) v(p2) v(p2_b) v(p2e) v(p2e_b)
.control
run

* shifters: en after en_in, rst after rst_in
meas tran t_en_in when v(en_in)=$&half_vddd rise=1
meas tran t_en when v(en)=$&half_vdd rise=1
meas tran t_rst_in when v(rst_in)=$&half_vddd fall=1 td=100n
meas tran t_rst when v(rst)=$&half_vdd fall=1 td=100n
let en_ns = 1e9*(t_en-t_en_in)
let rst_ns = 1e9*(t_rst-t_rst_in)
echo "shift_en_ns = $&en_ns"
echo "shift_rst_ns = $&rst_ns"

* phase 1 ends, phase 2 starts (after 200 ns)
meas tran a_phi1 when v(phi1)=$&half_vddd fall=1 td=200n
meas tran a_phi2 when v(phi2)=$&half_vddd rise=1 td=200n
meas tran a_p1 when v(p1)=$&half_vdd fall=1 td=200n
meas tran a_p1_b when v(p1_b)=$&half_vdd rise=1 td=200n
meas tran a_p1e when v(p1e)=$&half_vdd fall=1 td=200n
meas tran a_p1e_b when v(p1e_b)=$&half_vdd rise=1 td=200n
meas tran a_p2 when v(p2)=$&half_vdd rise=1 td=200n
meas tran a_p2_b when v(p2_b)=$&half_vdd fall=1 td=200n
meas tran a_p2e when v(p2e)=$&half_vdd rise=1 td=200n
meas tran a_p2e_b when v(p2e_b)=$&half_vdd fall=1 td=200n

* phase 2 ends, phase 1 starts (after 300 ns)
meas tran b_phi2 when v(phi2)=$&half_vddd fall=1 td=300n
meas tran b_phi1 when v(phi1)=$&half_vddd rise=1 td=300n
meas tran b_p2 when v(p2)=$&half_vdd fall=1 td=300n
meas tran b_p2_b when v(p2_b)=$&half_vdd rise=1 td=300n
meas tran b_p2e when v(p2e)=$&half_vdd fall=1 td=300n
meas tran b_p2e_b when v(p2e_b)=$&half_vdd rise=1 td=300n
meas tran b_p1 when v(p1)=$&half_vdd rise=1 td=300n
meas tran b_p1_b when v(p1_b)=$&half_vdd fall=1 td=300n
meas tran b_p1e when v(p1e)=$&half_vdd rise=1 td=300n
meas tran b_p1e_b when v(p1e_b)=$&half_vdd fall=1 td=300n

* gap: first gate of the next phase on, less the last gate of the last one off
compose a_off values $&a_p1 $&a_p1_b $&a_p1e $&a_p1e_b
compose a_on values $&a_p2 $&a_p2_b $&a_p2e $&a_p2e_b
compose b_off values $&b_p2 $&b_p2_b $&b_p2e $&b_p2e_b
compose b_on values $&b_p1 $&b_p1_b $&b_p1e $&b_p1e_b
let gap_12 = 1e9*(vecmin(a_on)-vecmax(a_off))
let gap_21 = 1e9*(vecmin(b_on)-vecmax(b_off))
echo "gap_12_ns = $&gap_12"
echo "gap_21_ns = $&gap_21"

* delay from the pin edge to the first gate of a phase turning on
let on_2 = 1e9*(vecmin(a_on)-a_phi2)
let on_1 = 1e9*(vecmin(b_on)-b_phi1)
echo "on_p2_ns = $&on_2"
echo "on_p1_ns = $&on_1"

* lead of the early phases, true outputs at 50%
let lead_1 = 1e9*(a_p1-a_p1e)
let lead_2 = 1e9*(b_p2-b_p2e)
echo "lead_p1_ns = $&lead_1"
echo "lead_p2_ns = $&lead_2"
.endc
.end

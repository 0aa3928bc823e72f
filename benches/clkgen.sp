artpipe clkgen: non-overlap, early lead, strobes and power

* SUPPLY AND CLOCK
VDDD vddd 0 {vdd}
VCLK clk_source 0 pulse(0 {vdd} 5n 100p 100p 16.567n 33.333n)
RCLK clk_source clk 50

* GENERATOR
XDUT clk p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 vddd 0 artpipe_clkgen

* LINE LOADS
* Switch gates of six stages plus wire on each phase line, eight comparator clocks on each strobe.
CP1 p1 0 1p
CP1B p1b 0 1p
CP1E p1e 0 1p
CP1EB p1eb 0 1p
CP2 p2 0 1p
CP2B p2b 0 1p
CP2E p2e 0 1p
CP2EB p2eb 0 1p
CS1 s1 0 0.3p
CS2 s2 0 0.3p

.control
set num_threads=1
save clk p1 p1b p1e p1eb p2 p2b p2e p2eb s1 s2 vddd i(vddd)
tran 20p 110n
let vmid = mean(v(vddd)) / 2

* NON-OVERLAP
meas tran gap12 trig v(p1) val=$&vmid fall=2 targ v(p2) val=$&vmid rise=2
meas tran gap21 trig v(p2) val=$&vmid fall=2 targ v(p1) val=$&vmid rise=2
let gap12_ns = gap12 * 1e9
let gap21_ns = gap21 * 1e9
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"

* EARLY LEAD
meas tran lead1 trig v(p1e) val=$&vmid fall=2 targ v(p1) val=$&vmid fall=2
meas tran lead2 trig v(p2e) val=$&vmid fall=2 targ v(p2) val=$&vmid fall=2
let lead1_ns = lead1 * 1e9
let lead2_ns = lead2 * 1e9
echo "lead1_ns = $&lead1_ns"
echo "lead2_ns = $&lead2_ns"

* STROBES
meas tran s1_after trig v(p1e) val=$&vmid fall=2 targ v(s1) val=$&vmid rise=2
meas tran s2_after trig v(p2e) val=$&vmid fall=2 targ v(s2) val=$&vmid rise=2
meas tran s1_window trig v(s1) val=$&vmid rise=2 targ v(p2) val=$&vmid rise=2
meas tran s1_margin trig v(s1) val=$&vmid fall=2 targ v(p1e) val=$&vmid rise=2
meas tran s2_margin trig v(s2) val=$&vmid fall=2 targ v(p2e) val=$&vmid rise=2
let s1_after_p1e_ns = s1_after * 1e9
let s2_after_p2e_ns = s2_after * 1e9
let s1_to_p2_ns = s1_window * 1e9
let s1_fall_to_p1e_ns = s1_margin * 1e9
let s2_fall_to_p2e_ns = s2_margin * 1e9
echo "s1_after_p1e_ns = $&s1_after_p1e_ns"
echo "s2_after_p2e_ns = $&s2_after_p2e_ns"
echo "s1_to_p2_ns = $&s1_to_p2_ns"
echo "s1_fall_to_p1e_ns = $&s1_fall_to_p1e_ns"
echo "s2_fall_to_p2e_ns = $&s2_fall_to_p2e_ns"

* COMPLEMENT SKEW
meas tran skew1 trig v(p1) val=$&vmid fall=2 targ v(p1b) val=$&vmid rise=2
meas tran skew1e trig v(p1e) val=$&vmid fall=2 targ v(p1eb) val=$&vmid rise=2
let skew1_ps = skew1 * 1e12
let skew1e_ps = skew1e * 1e12
echo "skew1_ps = $&skew1_ps"
echo "skew1e_ps = $&skew1e_ps"

* POWER
meas tran supply_current avg i(vddd) from=38.333n to=105n
let power_uw = -supply_current * mean(v(vddd)) * 1e6
echo "power_uw = $&power_uw"
.endc

.end

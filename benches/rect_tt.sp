* ============================================================================
* rect_tt.sp          Rectifier core transient at 1 MHz
* ============================================================================
.include /tmp/hv/headers/tt.spice
.include /work/main/spice/trim_dac.spice
.include /work/main/spice/comp.spice
.include /work/main/spice/rect_core.spice

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* Floating sine with 1.15 kOhm in each leg (2.3 kOhm in all). The peak follows
* the VRECT target of the corner, and RFLOAT only keeps the source defined.
.param peak = {2.40 + (vdd - 1.6) * 1.133}
VSRC    srcp srcn sin(0 {peak} 1meg)
RLEGP   srcp ac1 1.15k
RLEGN   srcn ac2 1.15k
RFLOAT  srcn 0 100meg

* ----------------------------------------------------------------------------
* Storage and load
* ----------------------------------------------------------------------------
CSTORE  vrect 0 2n
RLOAD   vrect 0 15.6k
.ic v(vrect) = {vdd}

* ----------------------------------------------------------------------------
* Bias, trim and ammeters
* ----------------------------------------------------------------------------
.param code = 0
.param unsigned = {code < 0 ? code + 32 : code}
VBIAS   vbias 0 1.8
IIB1    vbias ib1 1u
IIB2    vbias ib2 1u
IITR1   vbias itr1 0.2u
IITR2   vbias itr2 0.2u
VT0     t0 0 {1.2 * (floor(unsigned / 1) % 2)}
VT1     t1 0 {1.2 * (floor(unsigned / 2) % 2)}
VT2     t2 0 {1.2 * (floor(unsigned / 4) % 2)}
VT3     t3 0 {1.2 * (floor(unsigned / 8) % 2)}
VT4     t4 0 {1.2 * (floor(unsigned / 16) % 2)}

* VPORT carries the switch current into storage, VKELVIN the comparator supply
VPORT   vport vrect 0
VKELVIN vrect vcmp 0

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
XCORE   ac1 ac2 vport vcmp g1 g2 ib1 ib2 itr1 itr2
+ t0 t1 t2 t3 t4 t0 t1 t2 t3 t4 0 rect_core

* ----------------------------------------------------------------------------
* Run and measure
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vrect) v(ac1) v(ac2) v(srcp) v(srcn) v(g1) v(g2) i(vport) i(vkelvin)
+ @m.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
tran 1n 30u 0 2n

* Last ten cycles
let tfrom = 20u
let tto = 30u
meas tran vrect_avg avg v(vrect) from=$&tfrom to=$&tto
meas tran icmp_avg avg i(vkelvin) from=$&tfrom to=$&tto

* Energy at AC1 and AC2 against energy into VRECT from both core ports
let pin = v(ac1) * (v(srcp) - v(ac1)) / 1.15k + v(ac2) * (v(srcn) - v(ac2)) / 1.15k
let pout = v(vrect) * (i(vport) - i(vkelvin))
meas tran ein integ pin from=$&tfrom to=$&tto
meas tran eout integ pout from=$&tfrom to=$&tto

* The switch drain is the AC node, so a forward current is positive here
let iswitch = @m.xcore.xp1.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xcore.xp2.msky130_fd_pr__pfet_01v8_lvt[id]
let iforward = (iswitch + abs(iswitch)) / 2
let ireverse = (abs(iswitch) - iswitch) / 2
meas tran qfwd integ iforward from=$&tfrom to=$&tto
meas tran qrev integ ireverse from=$&tfrom to=$&tto

* Figures of the tran plot are kept as variables before linearize opens a new
* plot. Note that ngspice reads < and > as redirection, hence lt and gt.
let eff_pct = 100 * eout / ein
let qrev_pct = 100 * qrev / qfwd
let icmp_ua = icmp_avg * 1e6
set vrect_v = $&vrect_avg
set eff_pct = $&eff_pct
set qrev_pct = $&qrev_pct
set icmp_ua = $&icmp_ua

* Falling gate edges over the same ten cycles, counted on a uniform grid
linearize v(g1) v(g2) v(vrect)
let half = v(vrect) / 2
let low1 = v(g1) lt half
let low2 = v(g2) lt half
let window = (time ge 20u) and (time lt 30u)
let count = length(low1)
let falls1 = mean(((low1[1,count-1] - low1[0,count-2]) gt 0) * window[1,count-1]) * (count - 1)
let falls2 = mean(((low2[1,count-1] - low2[0,count-2]) gt 0) * window[1,count-1]) * (count - 1)
let edges_g1 = falls1 / 10
let edges_g2 = falls2 / 10

echo "vrect_v = $vrect_v"
echo "eff_pct = $eff_pct"
echo "qrev_pct = $qrev_pct"
echo "edges_g1 = $&edges_g1"
echo "edges_g2 = $&edges_g2"
echo "icmp_ua = $icmp_ua"
.endc

.end

BUGLE carry: MSB branch against the lower branches and the dummy at the comparator balance voltage
.param vdd=1.8

* supplies and reference
vsup vdd 0 {vdd}
iref vdd iref 12.5u
rref vdd iref 100meg

* comparator with no input current sets the balance voltage
xbalance vdd 0 sumref xref xref cmpref comparator
ccmpref cmpref 0 5f

* array held at that voltage
esum sum shift sumref 0 1
vshift shift 0 0
xdac vdd 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 bd dac
xbias vdd 0 iref iref vbn vcn ibota bias
vota ibota 0 0.8

* branch enables through their driver impedance
vmsb msb 0 {vdd}
vrest rest 0 0
rb7 msb b7 1k
rb6 rest b6 1k
rb5 rest b5 1k
rb4 rest b4 1k
rb3 rest b3 1k
rb2 rest b2 1k
rb1 rest b1 1k
rb0 rest b0 1k
rbd rest bd 1k

.control
set num_threads=1
op
let balance = v(sumref)
let msb_current = -i(esum)
let supply = v(vdd)
alter vmsb dc=0
alter vrest dc=$&supply
op
let rest_current = -i(esum)
let delta = (op1.msb_current - rest_current) * 1e9
let balance = op1.balance
echo "balance_v = $&balance"
echo "delta_na = $&delta"

* low edge: where the MSB current has fallen 39 nA below its value at the balance voltage
let level = op1.supply
alter vmsb dc=$&level
alter vrest dc=0
dc vshift -0.8 0 2m
let msb_sweep = -i(esum)
let edge_current = msb_sweep[length(msb_sweep) - 1] - 39e-9
let sum_sweep = v(sum)
meas dc low_edge find sum_sweep when msb_sweep = $&edge_current cross = last
let low_edge_margin_mv = 1000 * (op1.balance - low_edge)
echo "low_edge_v = $&low_edge"
echo "low_edge_margin_mv = $&low_edge_margin_mv"
.endc
.end

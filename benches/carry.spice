* Carry bench body, shared by the decks on the drawn array and on the dac schematic
* The other blocks come in here, so the deck on the dac alone has them too.
.include ../build/xschem/bias.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/isolation.spice
.include ../spice/wiring.spice

* supplies and reference
vsup vdd 0 {vdd}
iref vdd iref 12.5u
rref vdd iref 100meg

* comparator with no input current sets the balance voltage
xbalance vdd 0 sumref xref sumref cmpref comparator
ccmpref cmpref 0 5f

* array held at that voltage
esum sum shift sumref 0 1
vshift shift 0 0
xbias vdd 0 iref iref vbn vcn ibota bias
xwiring 0 sum vbn vcn bugle_wiring

* the OTA bias output loaded by its own stage, an isolation cell holding a 10 uA input at vref
* Its loop must be closed: with the OTA railed or both inputs on one node, every DC step needs gmin stepping.
vref_load vref_load 0 {vdd - 0.2}
iload vdd rep_load 10u
vsum_load sum_load 0 1
xload vdd 0 vref_load rep_load sum_load ibota ota_load ota_load isolation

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
* Found by bisection on operating points: a DC sweep with the isolation cell on ibota needs gmin
* stepping at every point and takes minutes.
let target = op1.msb_current - 39e-9
let level = op1.supply
alter vmsb dc=$&level
alter vrest dc=0
let low = -0.8
let high = 0
let step = 0
set work = $curplot
while step < 12
  let middle = (low + high) / 2
  alter vshift dc=$&middle
  op
  set point = $curplot
  setplot $work
  let msb_now = -{$point}.esum#branch
  destroy $point
  if msb_now < target
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end
let low_edge = op1.balance + (low + high) / 2
let low_edge_margin_mv = 1000 * (op1.balance - low_edge)
echo "low_edge_v = $&low_edge"
echo "low_edge_margin_mv = $&low_edge_margin_mv"
.endc

BUGLE rc: MSB carry and full-scale current at the comparator balance voltage, without the low-edge search
.param vdd=1.8
xdac vdd 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 bd dac
.include ../build/xschem/bias.spice
.include ../build/xschem/comparator.spice
.include ../build/xschem/isolation.spice
.include ../spice/wiring.spice

* KLU for the operating points of the resistance-extracted array, which are slow with the default
* solver. It breaks .noise, so only these decks use it.
.option klu

* supplies and reference
vsup vdd 0 {vdd}
iref vdd iref 12.5u
rref vdd iref 100meg

* comparator with no input current sets the balance voltage
xbalance vdd 0 sumref xref sumref cmpref comparator
ccmpref cmpref 0 5f

* array held at that voltage
esum sum 0 sumref 0 1
xbias vdd 0 iref iref vbn vcn ibota bias
xwiring 0 sum vbn vcn bugle_wiring

* OTA bias output loaded by its own stage, as in the carry bench
vref_load vref_load 0 {vdd - 0.2}
iload vdd rep_load 10u
vsum_load sum_load 0 1
xload vdd 0 vref_load rep_load sum_load ibota ota_load ota_load isolation

* branch enables through their driver impedance
vmsb msb 0 {vdd}
vrest rest 0 0
vdummy dummy 0 0
rb7 msb b7 1k
rb6 rest b6 1k
rb5 rest b5 1k
rb4 rest b4 1k
rb3 rest b3 1k
rb2 rest b2 1k
rb1 rest b1 1k
rb0 rest b0 1k
rbd dummy bd 1k

.control
set num_threads=1
set numdgt=10

* MSB alone
op
let supply = v(vdd)
let balance = v(sumref)
let msb_current = -i(esum)

* the rest with the dummy
alter vmsb dc=0
alter vrest dc=$&supply
alter vdummy dc=$&supply
op
let rest_current = -i(esum)

* full scale: every bit, no dummy
let level = op1.supply
alter vmsb dc=$&level
alter vdummy dc=0
op
let full_current = -i(esum)

let delta = (op1.msb_current - op2.rest_current) * 1e9
let full_scale_na = op3.full_current * 1e9
let msb_na = op1.msb_current * 1e9
let balance = op1.balance
echo "balance_v = $&balance"
echo "msb_na = $&msb_na"
echo "delta_na = $&delta"
echo "full_scale_na = $&full_scale_na"
.endc
.end

BUGLE bits: each branch's current alone at the comparator balance voltage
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

* branch enables through their driver impedance, one source each
vb7 e7 0 0
vb6 e6 0 0
vb5 e5 0 0
vb4 e4 0 0
vb3 e3 0 0
vb2 e2 0 0
vb1 e1 0 0
vb0 e0 0 0
vbd ed 0 0
rb7 e7 b7 1k
rb6 e6 b6 1k
rb5 e5 b5 1k
rb4 e4 b4 1k
rb3 e3 b3 1k
rb2 e2 b2 1k
rb1 e1 b1 1k
rb0 e0 b0 1k
rbd ed bd 1k

.control
set num_threads=1
op
let level = v(vdd)
set supply = "$&level"
foreach bit 7 6 5 4 3 2 1 0 d
  alter vb{$bit} dc=$supply
  op
  let current = -i(esum) * 1e9
  echo "bit{$bit}_na = $&current"
  alter vb{$bit} dc=0
end
.endc
.end

BUGLE noise: input-referred noise current of the summing node near a decision
.param iin=100.391u vdd=1.8
.include input_replica.spice
.include ../spice/wiring.spice

.include supplies.spice
ven en 0 1
vfast fast 0 0
xinput vsense vref rep en fast input_replica iin={iin}

* code 128 leaves 0.39 uA, as at the last decision of the 100.391 uA input
vmsb b7 0 {vdd}
xdac vdd 0 iref vbn vcn sum b7 0 0 0 0 0 0 0 0 dac
xbias vdd 0 iref iref vbn vcn ibota bias
xisolation vdd 0 vref rep sum ibota ota ota isolation
xcomparator vdd 0 sum x x cmp comparator
xwiring 0 sum vbn vcn bugle_wiring
ccmp cmp 0 5f

* zero test current into sum; noise is referred to it
itest 0 sum dc 0 ac 1

.control
set num_threads=1
op

* The noise is read at x, where the decision is taken, and not at sum. At a clamp sum sits inside
* the follower loop, which lowers the input impedance by the loop gain, so a source inside the
* comparator would be referred to the input that many times too large. Sources at sum refer alike
* either way.
noise v(x) itest dec 20 100 167k 1
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
echo "The noise figure is an estimate from .noise over 100 Hz to 167 kHz, since ngspice devices are silent in transient."

* main contributors, input-referred
let comparator_inverter_na = 1e9 * sqrt(inoise_total.m.xcomparator.xmni.msky130_fd_pr__nfet_01v8_lvt ^ 2 + inoise_total.m.xcomparator.xmpi.msky130_fd_pr__pfet_01v8_lvt ^ 2)
let vbn_follower_na = 1e9 * inoise_total.m.xbias.xmsf.msky130_fd_pr__nfet_01v8_lvt
let bench_replica_na = 1e9 * sqrt(inoise_total.m.xinput.xreplica.msky130_fd_pr__pfet_01v8 ^ 2 + inoise_total.m.xinput.xmaster.msky130_fd_pr__pfet_01v8 ^ 2)
let array_and_others_na = sqrt(in_rms_na ^ 2 - comparator_inverter_na ^ 2 - vbn_follower_na ^ 2 - bench_replica_na ^ 2)
echo "comparator_inverter_na = $&comparator_inverter_na"
echo "vbn_follower_na = $&vbn_follower_na"
echo "bench_replica_na = $&bench_replica_na"
echo "array_and_others_na = $&array_and_others_na"
print all > contributions.txt
.endc
.end

BUGLE noise: input-referred noise current of the summing node near a decision
.param iin=100.391u vdd=1.8
.include input_replica.spice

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
ccmp cmp 0 5f

* zero test current into sum; noise is referred to it
itest 0 sum dc 0 ac 1

.control
set num_threads=1
op
noise v(sum) itest dec 20 100 167k
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
echo "The noise figure is an estimate from .noise over 100 Hz to 167 kHz, since ngspice devices are silent in transient."
.endc
.end

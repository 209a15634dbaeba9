BUGLE datasheet loop gain: replica-drain loop broken at the OTA output, every branch off
.param iin=10u vdd=1.8
.include ../../benches/input_replica.spice
.include ../../spice/wiring.spice

.include ../../benches/supplies.spice
ven en 0 1
vfast fast 0 0
xinput vsense vref rep en fast input_replica iin={iin}

* blocks as in the loop bench, sum at its upper clamp
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdac vdd 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 0 dac
xbias vdd 0 iref iref vbn vcn ibota bias
xisolation vdd 0 vref rep sum ibota ota gate isolation
xcomparator vdd 0 sum x sum cmp comparator
xwiring 0 sum vbn vcn bugle_wiring
ccmp cmp 0 5f

* loop break: series voltage and shunt current injection, closed at DC
vota_break gate ota dc 0 ac 0
iota_break 0 ota dc 0 ac 0

.control
set num_threads=1
op
let rep_error_mv = 1000 * (v(rep) - v(vref))
echo "rep_error_mv = $&rep_error_mv"

* voltage injection, then current injection, then Middlebrook's combination
alter vota_break acmag = 1
alter iota_break acmag = 0
ac dec 40 10 1g
let tv = -v(ota) / v(gate)
set first = $curplot
alter vota_break acmag = 0
alter iota_break acmag = 1
ac dec 40 10 1g
let probe = -i(vota_break)
let tv = {$first}.tv
let ti = (1 - probe) / probe
let return_ratio = (tv * ti - 1) / (tv + ti + 2)
let return_mag = mag(return_ratio)
let gain_db = db(return_ratio)
let phase_deg = 180 / pi * cph(return_ratio)

meas ac crossover when return_mag = 1 fall = 1
meas ac crossover_phase find phase_deg at = crossover
let margin = 180 + crossover_phase
if real(return_ratio[0]) < 0
  let margin = crossover_phase - 180
end
let crossover_khz = crossover / 1e3
let dc_gain_db = gain_db[0]
echo "pm_deg = $&margin"
echo "crossover_khz = $&crossover_khz"
echo "dc_gain_db = $&dc_gain_db"

set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db phase_deg
.endc
.end

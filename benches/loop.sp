BUGLE loop: replica-drain loop and comparator follower loop, each broken and measured by double injection
.param iin=10u vdd=1.8
.include input_replica.spice
.include ../spice/wiring.spice

.include supplies.spice
ven en 0 1
vfast fast 0 0
xinput vsense vref rep en fast input_replica iin={iin}

* blocks, with the trial code on sources
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
xdac vdd 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 0 dac
xbias vdd 0 iref refg vbn vcn ibota bias
xisolation vdd 0 vref rep sum ibota ota gate isolation
xcomparator vdd 0 sum x in cmp comparator
xwiring 0 sum vbn vcn bugle_wiring
ccmp cmp 0 5f

* loop breaks: series voltage and shunt current injection, closed at DC
vota_break gate ota dc 0 ac 0
iota_break 0 ota dc 0 ac 0
* The comparator's loop breaks at the first inverter's gate, ahead of the level shift, so both
* followers and the Miller capacitor lie inside it.
vcmp_break in sum dc 0 ac 0
icmp_break 0 sum dc 0 ac 0
vref_break refg iref dc 0 ac 0
iref_break 0 iref dc 0 ac 0
vpar_iin par_iin 0 {iin}

* AC current into the gate line, for its impedance; off in the loop measures
ivbn 0 vbn dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set high_level = "$&supply"
let lsb_count = floor(v(par_iin) / 781.25e-9 + 1e-9)

* upper clamp with every branch off, then the lower clamp for codes at least 2 LSB above the input
set codes = ( 0 )
foreach candidate 2 64 128 192
  if $candidate = 2
    let code = lsb_count + 2
  else
    let code = $candidate
  end
  if code >= lsb_count + 2 & code <= 255
    set codes = ( $codes $&code )
  end
end

foreach code $codes
  let remaining = $code
  foreach bit 7 6 5 4 3 2 1 0
    let weight = 2 ^ $bit
    let level = 0
    if remaining >= weight
      let level = $high_level
      let remaining = remaining - weight
    end
    alter vb$bit dc = $&level
  end
  op
  let ota_v = v(ota)
  let rep_error_mv = 1000 * (v(rep) - v(vref))
  let sum_v = v(sum)
  echo "code = $code"
  echo "ota_v = $&ota_v"
  echo "rep_error_mv = $&rep_error_mv"
  echo "sum_v = $&sum_v"


  * each loop in turn: voltage injection, then current injection, then Middlebrook's combination
  set loops = ( ota cmp ref )
  set drivers = ( ota sum iref )
  set loads = ( gate in refg )
  set figures = ( pm_deg comp_pm_deg ref_pm_deg )
  foreach index 1 2 3
    set loop = $loops[$index]
    set driver = $drivers[$index]
    set load = $loads[$index]
    set figure = $figures[$index]
    alter v{$loop}_break acmag = 1
    alter i{$loop}_break acmag = 0
    ac dec 20 10 1g
    let tv = -v($driver) / v($load)
    set first = $curplot
    alter v{$loop}_break acmag = 0
    alter i{$loop}_break acmag = 1
    ac dec 20 10 1g
    alter i{$loop}_break acmag = 0
    let probe = -i(v{$loop}_break)
    let tv = {$first}.tv
    let ti = (1 - probe) / probe
    let return_ratio = (tv * ti - 1) / (tv + ti + 2)
    let return_mag = mag(return_ratio)
    let return_phase = 180 / pi * cph(return_ratio)
    let peak_db = db(vecmax(return_mag))
    echo "{$loop}_peak_gain_db = $&peak_db"

    * At a clamp the follower loop can have a gain below 1 at every frequency. It has no crossover
    * and cannot ring, so its margin is the full 180 degrees. The other two loops must cross.
    if vecmax(return_mag) < 1 & $index = 2
      echo "$figure = 180"
    else
      meas ac crossover when return_mag = 1 fall = 1
      meas ac crossover_phase find return_phase at = crossover
      let margin = 180 + crossover_phase
      if real(return_ratio[0]) < 0
        let margin = crossover_phase - 180
      end
      echo "$figure = $&margin"
    end
  end

  * The gate line's impedance over the band where a branch's turn-on charge lands on it. The
  * settling after a trial-code edge needs it to stay near 50 Ohm at 1 MHz, and a peak well above
  * that would show its buffer's own loop ringing.
  alter ivbn acmag = 1
  ac dec 20 100k 100meg
  alter ivbn acmag = 0
  let line_z = mag(v(vbn))
  meas ac vbn_z_1mhz_ohm find line_z at = 1e6
  let vbn_z_peak_ohm = vecmax(line_z)
  echo "vbn_z_peak_ohm = $&vbn_z_peak_ohm"
end
.endc
.end

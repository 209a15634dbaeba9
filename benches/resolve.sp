BUGLE resolve: decisions on 39 nA either side of the trial current, starting from the opposite clamp
.param vdd=1.8 previous=0 trial=0 tedge=0.5u tstop=10.5u step=0
.include input_replica.spice
.include ../spice/wiring.spice
.func bit(code, weight) {floor(code / weight) - 2 * floor(code / (2 * weight))}

.include supplies.spice

* input: the replica carries the trial code's nominal current, the trim source the rest
ven en 0 1
vfast fast 0 0
xinput vsense vref rep en fast input_replica iin={trial * 781.25n}
itrim vsense rep dc 0
istep vsense rep pwl(0 0 {tedge} 0 {tedge + 10n} {step})
rtrim vsense rep 10g

* front end
xdac vdd 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 0 dac
xbias vdd 0 iref iref vbn vcn ibota bias
xisolation vdd 0 vref rep sum ibota ota ota isolation
xcomparator vdd 0 sum x sum cmp comparator
xwiring 0 sum vbn vcn bugle_wiring
ccmp cmp 0 5f

* previous code, then the trial code from tedge, as logic outputs
vd7 d7 0 pwl(0 {vdd * bit(previous, 128)} {tedge} {vdd * bit(previous, 128)} {tedge + 1n} {vdd * bit(trial, 128)})
vd6 d6 0 pwl(0 {vdd * bit(previous, 64)} {tedge} {vdd * bit(previous, 64)} {tedge + 1n} {vdd * bit(trial, 64)})
vd5 d5 0 pwl(0 {vdd * bit(previous, 32)} {tedge} {vdd * bit(previous, 32)} {tedge + 1n} {vdd * bit(trial, 32)})
vd4 d4 0 pwl(0 {vdd * bit(previous, 16)} {tedge} {vdd * bit(previous, 16)} {tedge + 1n} {vdd * bit(trial, 16)})
vd3 d3 0 pwl(0 {vdd * bit(previous, 8)} {tedge} {vdd * bit(previous, 8)} {tedge + 1n} {vdd * bit(trial, 8)})
vd2 d2 0 pwl(0 {vdd * bit(previous, 4)} {tedge} {vdd * bit(previous, 4)} {tedge + 1n} {vdd * bit(trial, 4)})
vd1 d1 0 pwl(0 {vdd * bit(previous, 2)} {tedge} {vdd * bit(previous, 2)} {tedge + 1n} {vdd * bit(trial, 2)})
vd0 d0 0 pwl(0 {vdd * bit(previous, 1)} {tedge} {vdd * bit(previous, 1)} {tedge + 1n} {vdd * bit(trial, 1)})
rd7 d7 b7 2k
rd6 d6 b6 2k
rd5 d5 b5 2k
rd4 d4 b4 2k
rd3 d3 b3 2k
rd2 d2 b2 2k
rd1 d1 b1 2k
rd0 d0 b0 2k

* trial current: a second array and bias held at the balance voltage of an idle comparator
* The copy draws its own mismatch, so this bench holds only at corners, not with samples.
xidle vdd 0 balance xidle balance cmpidle comparator
ccmpidle cmpidle 0 5f
ehold held 0 balance 0 1
iref_copy vdd iref_copy 12.5u
rref_copy vdd iref_copy 100meg
xdac_copy vdd 0 iref_copy vbn_copy vcn_copy held c7 c6 c5 c4 c3 c2 c1 c0 0 dac
xbias_copy vdd 0 iref_copy iref_copy vbn_copy vcn_copy ibota_copy bias

* The copy's OTA current goes to an isolation cell, as in the core. Its loop closes through its
* own replica, and its MPC passes the trial current into a second source at the balance voltage.
rvref_copy vref_raw vref_copy 1k
cvref_copy vref_copy 0 2p
xinput_copy vsense vref_copy rep_copy en fast input_replica iin={trial * 781.25n}
xisolation_copy vdd 0 vref_copy rep_copy sum_copy ibota_copy ota_copy ota_copy isolation
esum_copy sum_copy 0 balance 0 1
vc7 c7 0 {vdd * bit(trial, 128)}
vc6 c6 0 {vdd * bit(trial, 64)}
vc5 c5 0 {vdd * bit(trial, 32)}
vc4 c4 0 {vdd * bit(trial, 16)}
vc3 c3 0 {vdd * bit(trial, 8)}
vc2 c2 0 {vdd * bit(trial, 4)}
vc1 c1 0 {vdd * bit(trial, 2)}
vc0 c0 0 {vdd * bit(trial, 1)}

vpar_tedge par_tedge 0 {tedge}
vpar_step par_step 0 {step}

* one bit time at 100 kHz past the edge
.tran 5n {tstop}

.control
set num_threads=1
save v(cmp) v(vdd) i(ehold) i(v.xinput.vsense_master) i(v.xinput.vprobe) v(par_tedge) v(par_step)

* each case: previous code, trial code, input offset from the trial current
set previous_codes = ( 14 12 0 128 )
set trial_codes = ( 13 14 128 127 )
set offsets = ( 39n -39n -39n 39n )

* Each case runs twice. Decision: the code steps from the previous code to the trial code with
* the input already 39 nA from the trial current, so the array settling counts (decision_us).
* Comparator alone: the trial code is held, the input starts 2 LSB on the far side and steps to
* 39 nA from the trial current, so only the comparator's swing across its clamps counts (flip_us).
set figures = ( decision_us flip_us )
foreach case 1 2 3 4
  foreach kind 1 2
    set figure = $figures[$kind]
    if $kind = 1
      alterparam previous = $previous_codes[$case]
      alterparam step = 0
    else
      alterparam previous = $trial_codes[$case]
      if $offsets[$case] > 0
        alterparam step = 1.601u
      else
        alterparam step = -1.601u
      end
    end
    alterparam trial = $trial_codes[$case]
    reset

    * trial current from the copy, then the input about it
    op
    let trial_current = -i(ehold)
    let replica_current = i(v.xinput.vsense_master)
    let offset = $offsets[$case]
    let step_current = v(par_step)
    alter itrim dc = trial_current + offset - replica_current - step_current
    set replica_intended = "$&replica_current"
    let input_ua = 1e6 * (trial_current + offset)
    echo "code = $trial_codes[$case]"
    echo "input_ua = $&input_ua"

    * An edge can kick cmp across early, so the last crossing counts, and cmp must start and end on the right sides.
    run
    let half = 0.5 * v(vdd)[0]
    let tedge = v(par_tedge)[0]
    let start = v(cmp)[0]
    let final = v(cmp)[length(v(cmp)) - 1]
    if $offsets[$case] > 0
      set edge = rise
      let started = start lt half
      let settled = final gt half
    else
      set edge = fall
      let started = start gt half
      let settled = final lt half
    end
    meas tran tflip when v(cmp) = $&half $edge = last

    * The trim sources are exact, so the input error is what the replica delivered from the edge on
    * less the master's current at the operating point.
    let tend = time[length(time) - 1]
    meas tran delivered avg i(v.xinput.vprobe) from=$&tedge to=$&tend
    let input_error_na = 1e9 * (delivered - $replica_intended)
    echo "input_error_na = $&input_error_na"
    if started and settled
      let flip = 1e6 * (tflip - tedge)
      echo "$figure = $&flip"
    else
      if started
        echo "Error: cmp had not reached the input's side by the end of the run at code $trial_codes[$case]"
      else
        echo "Error: cmp was not on the clamp's side before the edge at code $trial_codes[$case]"
      end
    end
  end
end
.endc
.end

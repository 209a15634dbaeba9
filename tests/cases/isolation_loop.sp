isolation: replica drain error, loop gain, OTA range and sum step
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8
.param iin=100u edge=0 rsum=2k vstep=0.3
.options reltol=1e-4
.include ../../build/xschem/isolation.spice

* supplies
vdd vdd 0 {vdd}
vddcell vddcell 0 {vdd}
vref vref 0 {vdd-0.2}
ibias vdd ibias 2.5u

xdut vddcell 0 vref rep sum ibias ota gate isolation

* loop break between ota and gate, closed at DC
vinj gate ota dc 0 ac 0
iinj 0 ota dc 0 ac 0

* replica and its master, two long pfets each
xrep1 rep pgate vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=2 nf=100
+ ad=145 as=147.9 pd=1029 ps=1049.6
xrep2 rep pgate vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=2 nf=100
+ ad=145 as=147.9 pd=1029 ps=1049.6
xmaster1 mdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=2 nf=100
+ ad=145 as=147.9 pd=1029 ps=1049.6
xmaster2 mdrain pgate vdd vdd sky130_fd_pr__pfet_01v8 W=1000 L=2 nf=100
+ ad=145 as=147.9 pd=1029 ps=1049.6
imaster mdrain 0 {iin}

* The servo holds the master drain at vref, so the master carries exactly iin
* and the replica, sharing its gate, carries iin when rep sits at vref. Its
* 1 Hz filter keeps the gate still in AC and transient, because an unfiltered
* servo turns the masters' gate-drain capacitance negative and oscillates.
eservo servo servomid mdrain vref 1000
vservomid servomid 0 {vdd/2}
rservo servo pgate 1meg
cservo pgate vdd 1u

* sum sits 0.8 V below vdd (1.0 V at tt), or at its high edge 0.45 V below
* vdd with edge=1. The transient steps it up by vstep and back.
.param vsum={vdd-0.8+0.35*edge}
vsum sumsource 0 dc {vsum-iin*rsum}
+ pulse({vsum-iin*rsum} {vsum-iin*rsum+vstep} 3u 100n 100n 5u 20u)
rsum sum sumsource {rsum}

* second cell with rep driven directly and MPC held off, for the OTA's gain
* over its output range
xopen vdd 0 vref openrep opensum openbias openota vdd isolation
vopen openrep vref 0
vopensum opensum 0 {vdd-0.8}
iopenbias vdd openbias 2.5u

.control
set num_threads=1
set noaskquit

* OTA gain and offset over the output range
dc vopen -6m 6m 10u
let offset_mv = 1000*(v(openrep)-v(vref))
let gain_db = db(abs(deriv(v(openota))))
let top = v(vdd)[0]-0.25
let rail = v(vdd)[0]-0.2
meas dc ota_gain_db_low find gain_db when v(openota)=0.5
meas dc ota_gain_db_top find gain_db when v(openota)=$&top
meas dc ota_gain_db_rail find gain_db when v(openota)=$&rail
meas dc ota_high_60db_v find v(openota) when gain_db=60 rise=1
meas dc offset_mv_low find offset_mv when v(openota)=0.5
meas dc offset_mv_top find offset_mv when v(openota)=$&top
meas dc offset_mv_rail find offset_mv when v(openota)=$&rail
echo "ota_gain_db_low = $&ota_gain_db_low"
echo "ota_gain_db_top = $&ota_gain_db_top"
echo "ota_gain_db_rail = $&ota_gain_db_rail"
echo "ota_high_60db_v = $&ota_high_60db_v"
echo "offset_mv_low = $&offset_mv_low"
echo "offset_mv_top = $&offset_mv_top"
echo "offset_mv_rail = $&offset_mv_rail"

set currents = ( 1 10 100 200 200 )
set edges = ( 0 0 0 0 1 )
foreach case 1 2 3 4 5
  set current = $currents[$case]
  set edge = $edges[$case]
  set place = ""
  if $edge eq 1
    set place = _edge
  end
  alterparam iin = {$current*1e-6}
  alterparam edge = $edge
  reset

  * operating point
  op
  let rep_error_mv = 1000*(v(rep)-v(vref))
  let ota_v = v(ota)
  let sum_v = v(sum)
  let idd_ua = -1e6*i(vddcell)
  echo "rep_error_mv_{$current}u{$place} = $&rep_error_mv"
  echo "ota_v_{$current}u{$place} = $&ota_v"
  echo "sum_v_{$current}u{$place} = $&sum_v"
  echo "idd_ua_{$current}u{$place} = $&idd_ua"

  * voltage injection
  alter vinj acmag=1
  alter iinj acmag=0
  ac dec 40 10 1g
  set voltage_plot = $curplot
  let tv = -v(ota)/v(gate)
  let ota_gain = -v(ota)/v(rep)

  * current injection
  alter vinj acmag=0
  alter iinj acmag=1
  ac dec 40 10 1g
  let ti = -(1+i(vinj))/i(vinj)

  * Middlebrook double injection
  let tv = {$voltage_plot}.tv
  let loop = (tv*ti-1)/(tv+ti+2)
  let loop_mag = abs(loop)
  let loop_deg = 180/pi*cph(loop)
  meas ac crossover when loop_mag=1 fall=1
  meas ac phase_at_crossover find loop_deg at=crossover
  let pm_deg = 180+phase_at_crossover
  let crossover_mhz = crossover/1e6
  let ota_gain_db = db({$voltage_plot}.ota_gain[0])
  let loop_gain_db = db(loop_mag[0])
  echo "pm_deg_{$current}u{$place} = $&pm_deg"
  echo "crossover_mhz_{$current}u{$place} = $&crossover_mhz"
  echo "ota_gain_db_{$current}u{$place} = $&ota_gain_db"
  echo "loop_gain_db_{$current}u{$place} = $&loop_gain_db"
  alter iinj acmag=0
end

* sum step at 100 uA
alterparam iin = 100u
alterparam edge = 0
reset
tran 5n 14u
meas tran rep_before avg v(rep) from=2u to=3u
let rep_step_mv = 1000*(v(rep)-rep_before)
meas tran rep_step_max_mv max rep_step_mv from=3u to=14u
meas tran rep_step_min_mv min rep_step_mv from=3u to=14u
echo "rep_step_max_mv = $&rep_step_max_mv"
echo "rep_step_min_mv = $&rep_step_min_mv"
.endc
.end

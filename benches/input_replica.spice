* Bench input: the LDO's sense replica, its gate servoed from an identical master
.subckt input_replica vsense vref rep en fast params: iin=10u

* The replica and its master stand for the LDO's sense replica and are not part of the converter, so
* they are kept out of the mismatch draw: mult enters the kit's pfet_01v8 model only in its threshold
* mismatch term, as 1 / sqrt(l w mult), and 1e12 makes that term a millionth of its size. Drawn, their
* own mismatch moved the delivered input by up to -993 nA at 150.391 uA (mismatch sample 2 at tt).
.param bench_unmatched=1e12

* replica, a long pfet_01v8 saturated at 200 mV up to 200 uA, with a probe on its drain
* Junction areas as the kit's xschem symbols give them for 50 fingers of 20 um (ad, as, pd, ps).
xreplica drain gate vsense vsense sky130_fd_pr__pfet_01v8 W=1000 L=2 nf=50 mult={bench_unmatched}
+ ad=145 as=150.8 pd=1014.5 ps=1055.08
vprobe drain rep 0

* wire estimate: the LDO's sense replica to the converter's rep pin, 200 um of metal 2 at 1 um width
cwire_rep rep 0 19f

* The master runs from a supply of its own that is up from the start, so the operating point
* before the supply ramp already sets the master to iin times en, however small. Its drain sits
* 200 mV below that supply until the sense supply is up, then as far as vref is below vsense.
xmaster master master_gate master_supply master_supply sky130_fd_pr__pfet_01v8 W=1000 L=2 nf=50 mult={bench_unmatched}
+ ad=145 as=150.8 pd=1014.5 ps=1055.08
vmaster_supply master_supply 0 {vdd}
vsense_master master held 0
bheld held 0 v = vdd - 0.2 - (v(vsense, vref) - 0.2) * sensed_up(v(vsense) / vdd)
.func sensed_up(share) {min(max((share - 0.9) / 0.1, 0), 1)}

* Both gates sit the servo's voltage below their sources, so the sense supply's ramp and the
* replica's own gate charge never reach the servo.
emaster_gate master_gate master_supply control 0 -1
ereplica_gate gate vsense control 0 -1

* The error is taken relative to the current, so the servo slews and settles as fast at 1 uA as
* at 250 uA. The master's drain current includes the displacement current of its gate-drain
* capacitance, which pushes the loop the wrong way while the gate slews. The 1 uA floor keeps
* that path below the loop's own gain at small currents, and the 20 ns filter keeps it out of
* each time step.
.param servo_gain=50u servo_floor=1u
.func error(actual, target) {(actual - target) / (abs(actual) + target + servo_floor)}
berror 0 error i = error(i(vsense_master), iin * v(en))
rerror error 0 1
cerror error 0 20n

* Fast only while fast is high, then 1000 times slower, so the servo stays out of the loops that
* the benches measure.
bservo control 0 i = servo_gain * (1m + v(fast)) * v(error)
cservo control 0 100p

* With no input the servo would drive both gates far above their sources, where gate-induced
* drain leakage grows again, so a clamp holds it 0.2 V beyond cut-off.
bclamp 0 control i = 1m * max(-0.2 - v(control), 0)
.ends

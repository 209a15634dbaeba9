* Bench input: the LDO's sense replica, its gate servoed from an identical master
.subckt input_replica vsense vref rep en fast params: iin=10u

* replica and master, long pfet_01v8 saturated at 200 mV up to 200 uA
xreplica rep gate vsense vsense sky130_fd_pr__pfet_01v8 W=1000 L=2 nf=50
xmaster master gate vsense vsense sky130_fd_pr__pfet_01v8 W=1000 L=2 nf=50

* The master drain is held at vref and the shared gate integrated until the master carries iin.
* The servo is fast only while fast is high (supply ramp), then 1000 times slower, so its
* bandwidth sits at a few kHz, far below the loops that the benches measure.
vsense_master master held 0
ehold held 0 vref 0 1
bservo 0 gate i = (i(vsense_master) - iin * v(en)) * (1e-3 + v(fast))
cservo gate vsense 10p
rservo gate vsense 1e13
.ends

BUGLE datasheet conversion: two conversions at 100 kHz, each block on a supply pin of its own
.param iin=100.391u tclk=10u vdd=1.8
.include ../../benches/input_replica.spice
.include ../../spice/wiring.spice
.param t0=20u ramp=10u

* supplies, each with its own source: core, sense replica, reference
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 0.5
csup vdd 0 100p
vsense_supply sense_supply 0 pwl(0 0 {ramp} {vdd})
rsense sense_supply vsense 0.5
iref vdd_ref iref_source pwl(0 0 {ramp} 12.5u)
vref_supply vdd_ref 0 pwl(0 0 {ramp} {vdd})
rref vdd_ref iref_source 100meg
viref iref_source iref 0
vref_source vref_raw 0 pwl(0 0 {ramp} {vdd - 0.2})
rvref vref_raw vref 1k
cvref vref 0 2p

* input current from the replica, its servo fast until 2 us before the first conversion
ven en 0 1
vfast fast 0 pwl(0 1 {t0 - 3u} 1 {t0 - 2u} 0)
xinput vsense vref rep en fast input_replica iin={iin}

* blocks of bugle_core, each fed through an ammeter
vdd_dac vdd vdd_dac 0
vdd_bias vdd vdd_bias 0
vdd_isolation vdd vdd_isolation 0
vdd_comparator vdd vdd_comparator 0
xdac vdd_dac 0 iref vbn vcn sum b7 b6 b5 b4 b3 b2 b1 b0 0 dac
xbias vdd_bias 0 iref iref vbn vcn ibota bias
xisolation vdd_isolation 0 vref rep sum ibota ota ota isolation
xcomparator vdd_comparator 0 sum x sum cmp comparator
xwiring 0 sum vbn vcn bugle_wiring
ccmp cmp 0 5f

* SAR logic
vclk clk_raw 0 pulse(0 {vdd} {t0 + 0.5 * tclk} 2n 2n {0.5 * tclk} {tclk})
rclk clk_raw clk 100
vrst rst_raw 0 pwl(0 0 {t0} 0 {t0 + 2n} {vdd})
rrst rst_raw rst 100
aadc [ rst cmp clk ] [ d_rst d_cmp d_clk ] to_digital
.model to_digital adc_bridge in_low={0.4 * vdd} in_high={0.6 * vdd}
asar [ d_rst d_cmp d_clk ] [ d_valid d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 ] null sar
.model sar d_cosim simulation="$ROOT/build/sar/sar_cosim.so"
adac [ d_valid d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 ]
+ [ valid c7 c6 c5 c4 c3 c2 c1 c0 t7 t6 t5 t4 t3 t2 t1 t0 ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n
rt7 t7 b7 2k
rt6 t6 b6 2k
rt5 t5 b5 2k
rt4 t4 b4 2k
rt3 t3 b3 2k
rt2 t2 b2 2k
rt1 t1 b1 2k
rt0 t0 b0 2k

* readout
bcode code 0 v = (v(c7) > 0.9 ? 128 : 0) + (v(c6) > 0.9 ? 64 : 0) + (v(c5) > 0.9 ? 32 : 0) + (v(c4) > 0.9 ? 16 : 0)
+ + (v(c3) > 0.9 ? 8 : 0) + (v(c2) > 0.9 ? 4 : 0) + (v(c1) > 0.9 ? 2 : 0) + (v(c0) > 0.9 ? 1 : 0)
btrial trial 0 v = (v(t7) > 0.9 ? 128 : 0) + (v(t6) > 0.9 ? 64 : 0) + (v(t5) > 0.9 ? 32 : 0) + (v(t4) > 0.9 ? 16 : 0)
+ + (v(t3) > 0.9 ? 8 : 0) + (v(t2) > 0.9 ? 4 : 0) + (v(t1) > 0.9 ? 2 : 0) + (v(t0) > 0.9 ? 1 : 0)
bdrift drift 0 v = 1000 * (v(rep) - v(vref))
vpar_tclk par_tclk 0 {tclk}
vpar_t0 par_t0 0 {t0}

* time step as in the convert bench
.tran 10n {t0 + 20.3 * tclk} 0 50n

.control
set num_threads=1
save v(clk) v(valid) v(code) v(trial) v(sum) v(drift) v(cmp) v(par_tclk) v(par_t0)
+ i(vsup) i(vdd_dac) i(vdd_bias) i(vdd_isolation) i(vdd_comparator) i(viref) i(v.xinput.vprobe)
run
let tclk = v(par_tclk)[0]
let t0 = v(par_t0)[0]

* supply currents averaged over the second conversion
let start = t0 + 10 * tclk
let stop = t0 + 20 * tclk
meas tran supply_avg avg i(vsup) from=$&start to=$&stop
meas tran dac_avg avg i(vdd_dac) from=$&start to=$&stop
meas tran bias_avg avg i(vdd_bias) from=$&start to=$&stop
meas tran isolation_avg avg i(vdd_isolation) from=$&start to=$&stop
meas tran comparator_avg avg i(vdd_comparator) from=$&start to=$&stop
meas tran reference_avg avg i(viref) from=$&start to=$&stop
meas tran sensed_avg avg i(v.xinput.vprobe) from=$&start to=$&stop
meas tran code_second find v(code) at=$&stop
let idd_ua = -1e6 * supply_avg
let idd_dac_ua = 1e6 * dac_avg
let idd_bias_ua = 1e6 * bias_avg
let idd_isolation_ua = 1e6 * isolation_avg
let idd_comparator_ua = 1e6 * comparator_avg
let iref_ua = 1e6 * reference_avg
let sensed_ua = 1e6 * sensed_avg
let code = floor(code_second + 0.5)
echo "code = $&code"
echo "idd_ua = $&idd_ua"
echo "idd_dac_ua = $&idd_dac_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "idd_isolation_ua = $&idd_isolation_ua"
echo "idd_comparator_ua = $&idd_comparator_ua"
echo "iref_ua = $&iref_ua"
echo "sensed_ua = $&sensed_ua"

* waveforms from the first valid pulse to the end, for the plot
set wr_singlescale
set wr_vecnames
wrdata conversion.txt v(clk) v(valid) v(code) v(trial) v(sum) v(drift) v(cmp)
.endc
.end

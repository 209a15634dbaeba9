* Two conversions with the SAR logic, the first at clock period tclk and the second at tclk_second;
* shared by convert, convert_fast, recovery and the transition and edges benches
.include input_replica.spice
.include ../spice/bugle_core.spice
.param t0=20u ramp=10u tstep={t0 + step_clock * tclk}

* supplies, each with its own source: core, sense replica, reference
vsup supply 0 pwl(0 0 {ramp} {vdd})
rsup supply vdd 0.5
csup vdd 0 100p
vsense_supply sense_supply 0 pwl(0 0 {ramp} {vdd})
rsense sense_supply vsense 0.5
iref vdd_ref iref pwl(0 0 {ramp} 12.5u)
vref_supply vdd_ref 0 pwl(0 0 {ramp} {vdd})
rref vdd_ref iref 100meg
vref_source vref_raw 0 pwl(0 0 {ramp} {vdd - 0.2})
rvref vref_raw vref 1k
cvref vref 0 2p

* input current from the replica, level_before times iin until tstep, then iin
* The servo runs fast until 2 us before the first conversion, and again for 8 us from a step,
* which is long enough to slew its gate across the whole range and settle at every corner.
ven en 0 pwl(0 {level_before} {tstep} {level_before} {tstep + 1u} 1)
vfast fast 0 pwl(0 1 {t0 - 3u} 1 {t0 - 2u} 0 {tstep - 0.5u} 0 {tstep} 1 {tstep + 8u} 1 {tstep + 9u} 0)
xinput vsense vref rep en fast input_replica iin={iin}

* converter
xcore vdd 0 iref vref rep b7 b6 b5 b4 b3 b2 b1 b0 0 cmp bugle_core
ccmp cmp 0 5f

* SAR logic
* ten clocks of the first conversion, then the second conversion's clock, in series
vclk clk_raw clk_second pulse(0 {vdd} {t0 + 0.5 * tclk} 2n 2n {0.5 * tclk} {tclk} 10)
vclk_second clk_second 0 pulse(0 {vdd} {t0 + 10 * tclk + 0.5 * tclk_second} 2n 2n {0.5 * tclk_second} {tclk_second})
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

* trial lines to the array through a cell-like output resistance and edge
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
bdrift drift 0 v = 1000 * (v(rep) - v(vref))
vpar_iin par_iin 0 {iin}
vpar_tclk par_tclk 0 {tclk}
vpar_tclk_second par_tclk_second 0 {tclk_second}
vpar_t0 par_t0 0 {t0}
vpar_tstep par_tstep 0 {tstep}
vpar_level par_level 0 {level_before}

* Output every 10 ns, time step at most 50 ns (a two-hundredth of a 10 us bit, an eightieth of the
* 4 us bit at 250 kHz); the truncation-error
* control still takes small steps at every clock edge and decision. At tt and 100.391 uA a run with
* 10 ns steps gave the same codes, supply current and input error, and rep within 1 uV, in twice the time.
.tran 10n {t0 + 10 * tclk + 10.3 * tclk_second} 0 50n

.control
set num_threads=1
save v(code) v(drift) i(vsup) i(v.xinput.vprobe) v(par_iin) v(par_tclk) v(par_tclk_second) v(par_t0) v(par_tstep) v(par_level)
run
let tclk = v(par_tclk)[0]
let tclk_second = v(par_tclk_second)[0]
let t0 = v(par_t0)[0]
let tstep = v(par_tstep)[0]

* per conversion: code just before the next one ends, drift and supply current over it, and the
* replica current from the clock that clears the trial register to the one that loads the code
let start = t0
let stop = t0 + 10 * tclk
meas tran code_first find v(code) at=$&stop
meas tran drift_max_first max v(drift) from=$&start to=$&stop
meas tran drift_min_first min v(drift) from=$&start to=$&stop
meas tran idd_first avg i(vsup) from=$&start to=$&stop
let clear = start + 0.5 * tclk
let load = start + 9.5 * tclk
meas tran delivered_first avg i(v.xinput.vprobe) from=$&clear to=$&load
let intended_first = v(par_iin)[0]
if load <= tstep
  let intended_first = v(par_iin)[0] * v(par_level)[0]
end
let start = t0 + 10 * tclk
let stop = start + 10 * tclk_second
meas tran code_second find v(code) at=$&stop
meas tran drift_max_second max v(drift) from=$&start to=$&stop
meas tran drift_min_second min v(drift) from=$&start to=$&stop
meas tran idd_second avg i(vsup) from=$&start to=$&stop
let clear = start + 0.5 * tclk_second
let load = start + 9.5 * tclk_second
meas tran delivered_second avg i(v.xinput.vprobe) from=$&clear to=$&load
let intended_second = v(par_iin)[0]
if load <= tstep
  let intended_second = v(par_iin)[0] * v(par_level)[0]
end

* The replica's own drain current is the input that was converted, so it is printed beside the code.
foreach conversion first second
  let expect = floor(intended_$conversion / 781.25e-9 + 1e-9)
  let code = floor(code_$conversion + 0.5)
  let code_error = code - expect
  let rep_max_mv = drift_max_$conversion
  let rep_min_mv = drift_min_$conversion
  let idd_ua = -1e6 * idd_$conversion
  let input_error_na = 1e9 * (delivered_$conversion - intended_$conversion)
  echo "code = $&code"
  echo "code_error = $&code_error"
  echo "rep_max_mv = $&rep_max_mv"
  echo "rep_min_mv = $&rep_min_mv"
  echo "idd_ua = $&idd_ua"
  echo "input_error_na = $&input_error_na"
end
.endc

SAR logic test with an ideal behavioural comparator, not a product bench
.param vdd=1.8
.param iin=100.391
.param lsb=0.78125

* Clock and reset
vclk clk 0 pulse(0 {vdd} 5u 20n 20n 4.98u 10u)
vrst rst 0 pwl(0 0 2u 0 2.02u {vdd})
ain [ rst cmp_out clk ] [ d_rst d_cmp d_clk ] to_digital
.model to_digital adc_bridge in_low=0.9 in_high=0.9 rise_delay=10n fall_delay=10n

* SAR logic
adut [ d_rst d_cmp d_clk ] [ d_valid d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0
+ d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 ] null sarmodel
.model sarmodel d_cosim simulation="$ROOT/build/sar/sar_cosim.so"

aout [ d_valid d_c7 d_c6 d_c5 d_c4 d_c3 d_c2 d_c1 d_c0 d_b7 d_b6 d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 ]
+ [ valid c7 c6 c5 c4 c3 c2 c1 c0 b7 b6 b5 b4 b3 b2 b1 b0 ] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} t_rise=20n t_fall=20n

* Ideal comparator, currents in uA as volts
btrial itrial 0 v = {lsb/vdd}*(128*v(b7) + 64*v(b6) + 32*v(b5) + 16*v(b4)
+ + 8*v(b3) + 4*v(b2) + 2*v(b1) + v(b0))
bcmp cmp_ideal 0 v = {vdd}*u({iin} - v(itrial))
rcmp cmp_ideal cmp_out 1k
ccmp cmp_out 0 10p

.options noinit

.control
set num_threads=1
save valid c7 c6 c5 c4 c3 c2 c1 c0
tran 20n 220u

* Code at each valid pulse
let code = 128*(v(c7) gt 0.9) + 64*(v(c6) gt 0.9) + 32*(v(c5) gt 0.9) + 16*(v(c4) gt 0.9)
+ + 8*(v(c3) gt 0.9) + 4*(v(c2) gt 0.9) + 2*(v(c1) gt 0.9) + (v(c0) gt 0.9)
let valid_1 = -1
let valid_2 = -1
let code_1 = -1
let code_2 = -1
let valid_width = -1
meas tran valid_1 when v(valid)=0.9 rise=1
meas tran valid_2 when v(valid)=0.9 rise=2
meas tran valid_width trig v(valid) val=0.9 rise=1 targ v(valid) val=0.9 fall=1
let sample_1 = valid_1 + 1u
let sample_2 = valid_2 + 1u
meas tran code_1 find code at=$&sample_1
meas tran code_2 find code at=$&sample_2

* A failed measure keeps the -1 set above, so a missing conversion ends the run with an error
if code_1 < 0 | code_2 < 0 | valid_width < 0
  echo error: no finished conversion
  quit 1
end
let valid_us = valid_width*1e6
echo code = $&code_1
echo code = $&code_2
echo valid_us = $&valid_us
.endc
.end

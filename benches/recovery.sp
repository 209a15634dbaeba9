BUGLE recovery: no input until just after the first conversion, then a step to iin and a second conversion at 100 kHz
.param iin=50.391u tclk=10u tclk_second=10u vdd=1.8 level_before=0 step_clock=9.6
.include conversion.spice
.end
